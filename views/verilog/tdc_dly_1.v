// tdc_dly_1, written by timecell views; delays from timecell_tt.lib
`timescale 1ns/1ps
`celldefine
module tdc_dly_1 (X, A);
    output X;
    input A;

    assign X = A;

    specify
        // A to X: cell_rise and cell_fall at slew 0.045 ns, load 0.004 pF
        (A => X) = (0.0733, 0.0740);
    endspecify
endmodule
`endcelldefine
