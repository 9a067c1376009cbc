// Reset test of the sequencer, counting the outputs that are still unknown after reset.
`timescale 1ns/1ps

module reset_test;

    localparam real PERIOD = 1000.0 / 3.0;

    reg         clk   = 1'b0;
    reg         rst_n = 1'bx;
    reg         start = 1'bx;
    reg         high  = 1'bx;
    reg         low   = 1'bx;
    wire [12:0] outputs;
    integer     unknown;
    integer     bit_index;

    sequencer sequencer (.in({clk, rst_n, start, high, low}), .out(outputs));

    always #(PERIOD / 2) clk = ~clk;

    // The comparators and START may still be unknown while the macro powers up, so only RST_N is driven.
    initial begin
        #(1.25 * PERIOD);
        rst_n = 1'b0;
        #(2 * PERIOD);
        unknown = 0;
        for (bit_index = 0; bit_index < 13; bit_index = bit_index + 1)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown = unknown + 1;
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
