// dco_stage_1, written by timecell views; delays from timecell_tt.lib
`timescale 1ns/1ps
`celldefine
module dco_stage_1 (Y, A, T0, T1, T2);
    output Y;
    input A;
    input T0;
    input T1;
    input T2;

    assign Y = ~A;

    specify
        // A to Y: cell_rise and cell_fall at slew 0.045 ns, load 0.004 pF
        (A => Y) = (0.0955, 0.0653);
    endspecify
endmodule
`endcelldefine
