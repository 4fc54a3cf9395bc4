`timescale 1ns/1ps

module sequencer (
    input  logic clk,
    input  logic en,
    input  logic rst_n,
    output logic bias_en,
    output logic hold,
    output logic clk_en,
    output logic ready
);

    logic       clear_n;
    logic       en_meta;
    logic       en_sync;
    logic       awake;
    logic       run;
    logic       in_run;
    logic [5:0] count;
    logic       gate;
    logic       gated_clk;

    // en low clears everything at once, and its release is synchronised below
    assign clear_n = rst_n & en;

    // synchroniser on the free-running clock
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end
    end

    // RUN needs run and awake together. The flops power up at random, and a runt
    // on en or rst_n can clear some of them and not others, so run alone would
    // hold READY with the bias off and the gate shut
    assign in_run = run & awake;

    // the gated clock runs from en_sync until RUN, and nowhere else.
    // RUN then holds without a clock, because only clear_n can leave it
    assign gate = en_sync & ~in_run;

    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clk),
        .CLK  (clk),
        .GATE (gate)
    );

    // wake flag, set by the first gated edge
    // en_meta, awake and run take a D input that is high whenever they are
    // clocked out of reset, so no tie cell is needed
    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n)
            awake <= 1'b0;
        else
            awake <= en_sync;
    end

    // ripple counter of gated edges
    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n)
            count[0] <= 1'b0;
        else
            count[0] <= ~count[0];
    end

    for (genvar i = 1; i < 6; i++) begin : stage
        always_ff @(negedge count[i-1] or negedge clear_n) begin
            if (!clear_n)
                count[i] <= 1'b0;
            else
                count[i] <= ~count[i];
        end
    end

    // the counter wraps to zero on the 64th gated edge, which is the 66th clk
    // rise after the en edge. run settles a few flop delays after that rise
    always_ff @(negedge count[5] or negedge clear_n) begin
        if (!clear_n)
            run <= 1'b0;
        else
            run <= awake;
    end

    // outputs
    assign bias_en = awake;
    assign clk_en  = awake;
    assign hold    = ~in_run;
    assign ready   = in_run & en;

endmodule
