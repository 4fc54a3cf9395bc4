`timescale 1ns/1ps

// top for the d_cosim stand-in of the sequencer in the modulator's dc runs.
// d_cosim starts every output at 0 before the first timestep, so hold leaves
// here inverted, which keeps all four outputs at 0 in sleep and free of a
// start-up edge. The stand-in subcircuit inverts it back in a kit cell.
module sequencer_cosim (
    input  wire clk,
    input  wire en,
    input  wire rst_n,
    output wire bias_en,
    output wire hold_n,
    output wire clk_en,
    output wire ready
);

    wire hold;

    sequencer core (
        .clk     (clk),
        .en      (en),
        .rst_n   (rst_n),
        .bias_en (bias_en),
        .hold    (hold),
        .clk_en  (clk_en),
        .ready   (ready)
    );

    assign hold_n = ~hold;

endmodule
