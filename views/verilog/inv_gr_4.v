// inv_gr_4, written by timecell views; delays from timecell_tt.lib
`timescale 1ns/1ps
`celldefine
module inv_gr_4 (Y, A);
    output Y;
    input A;

    assign Y = ~A;

    specify
        // A to Y: cell_rise and cell_fall at slew 0.045 ns, load 0.016 pF
        (A => Y) = (0.0383, 0.0373);
    endspecify
endmodule
`endcelldefine
