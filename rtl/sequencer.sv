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

    typedef enum logic [1:0] {
        SLEEP = 2'b00,
        WAKE  = 2'b01,
        RUN   = 2'b11
    } state_t;

    state_t     state;
    logic [5:0] count;
    logic       clear_n;
    logic       en_meta;
    logic       en_sync;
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
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end
    end

    // the synchronised en opens the gate while the state is still SLEEP
    assign gate = (state != SLEEP) | en_sync;

    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clk),
        .CLK  (clk),
        .GATE (gate)
    );

    // state and wake counter
    // the gated clock runs in SLEEP only once en_sync is high, so its first
    // edge leaves SLEEP. count is all ones after the 63rd gated edge, and RUN
    // is entered on the 64th clk rise after en_sync rose
    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n) begin
            state <= SLEEP;
            count <= '0;
        end else if (state != RUN) begin
            if (&count)
                state <= RUN;
            else
                state <= WAKE;
            count <= count + 6'd1;
        end
    end

    // outputs
    assign bias_en = state[0];
    assign clk_en  = state[0];
    assign hold    = ~state[1];
    assign ready   = state[1] & en;

endmodule
