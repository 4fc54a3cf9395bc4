`timescale 1ns/1ps

module decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ready,
    input  logic        dout,
    input  logic [1:0]  rate,
    output logic [23:0] pcm,
    output logic        valid
);

    localparam int WIDTH = 22;
    localparam logic [1:0] RESET_RATE = 2'd2;

    logic             filter_clk;
    logic             gate;
    logic             dirty;
    logic             fresh;
    logic             last;
    logic             deliver;
    logic             delivered;
    logic [1:0]       rate_in;
    logic [1:0]       rate_run;
    logic [6:0]       phase;
    logic [6:0]       phase_base;
    logic [6:0]       phase_end;
    logic [1:0]       words;
    logic [1:0]       words_base;
    logic [WIDTH-1:0] sum1, sum2, sum3;
    logic [WIDTH-1:0] next1, next2, next3;
    logic [WIDTH-1:0] delay1, delay2, delay3;
    logic [WIDTH-1:0] comb1, comb2, comb3;
    logic [23:0]      shifted;

    assign rate_in = (rate == 2'd3) ? 2'd2 : rate;

    // the gate is opened by READY itself, so the rise that takes bit 1 is already clocked.
    // dirty keeps it open for the one rise after READY falls that clears the filter
    assign gate = ready | dirty;

    sg13g2_lgcp_1 clock_gate (
        .GCLK (filter_clk),
        .CLK  (clk),
        .GATE (gate)
    );

    // a run starts on a clear filter or on a new rate, and takes this rise's bit as bit 1
    assign fresh = ~dirty | (rate_in != rate_run);
    assign phase_base = fresh ? 7'd0 : phase;
    assign words_base = fresh ? 2'd0 : words;

    // integrators
    assign next1 = (fresh ? '0 : sum1) + WIDTH'(dout);
    assign next2 = (fresh ? '0 : sum2) + next1;
    assign next3 = (fresh ? '0 : sum3) + next2;

    // word end, R - 1 bits already in
    always_comb begin
        case (rate_run)
            2'd0:    phase_end = 7'd31;
            2'd1:    phase_end = 7'd63;
            default: phase_end = 7'd127;
        endcase
    end
    assign last = (phase_base == phase_end);

    // word 3 is the first whose window lies wholly after the run's start
    assign deliver = last && (words_base >= 2'd2);

    // combs
    assign comb1 = next3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    // the integrators count ones, so a word lies in [0, R^3]. Scaling it by 2^23 / R^3 and
    // taking 2^22 off gives x * 2^22 for +1 and -1 bits
    always_comb begin
        case (rate_run)
            2'd0:    shifted = {comb3[15:0], 8'd0};
            2'd1:    shifted = {comb3[18:0], 5'd0};
            default: shifted = {comb3[21:0], 2'd0};
        endcase
    end

    // filter, clocked through the gate
    always_ff @(posedge filter_clk or negedge rst_n) begin
        if (!rst_n) begin
            {sum1, sum2, sum3} <= '0;
            {delay1, delay2, delay3} <= '0;
            phase <= '0;
            words <= '0;
            rate_run <= RESET_RATE;
            dirty <= 1'b0;
            delivered <= 1'b0;
        end else if (!ready) begin
            {sum1, sum2, sum3} <= '0;
            {delay1, delay2, delay3} <= '0;
            phase <= '0;
            words <= '0;
            rate_run <= rate_in;
            dirty <= 1'b0;
            delivered <= 1'b0;
        end else begin
            {sum1, sum2, sum3} <= {next1, next2, next3};
            rate_run <= rate_in;
            dirty <= 1'b1;
            if (last) begin
                {delay1, delay2, delay3} <= {next3, comb1, comb2};
                phase <= '0;
                words <= (words_base == 2'd3) ? 2'd3 : words_base + 2'd1;
                delivered <= deliver;
            end else begin
                if (fresh)
                    {delay1, delay2, delay3} <= '0;
                phase <= phase_base + 7'd1;
                words <= words_base;
                delivered <= 1'b0;
            end
        end
    end

    // READY falls with EN at any time, so at a rise that ends a word the registers can take it
    // apart. valid is qualified by dirty to avoid holding it high with the clock stopped
    assign valid = delivered & dirty;

    // output word, held while the filter is stopped
    always_ff @(posedge filter_clk or negedge rst_n) begin
        if (!rst_n)
            pcm <= '0;
        else if (ready && deliver)
            pcm <= shifted - 24'h400000;
    end

endmodule
