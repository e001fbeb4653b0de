// d_cosim takes one input vector and one output vector, first node on the highest bit
`timescale 1ns / 1ps

module cal_cosim (
    input  wire [3:0]  ins,
    output wire [10:0] outs
);

    ilocap_cal cal (
        .CLK     (ins[3]),
        .RST_N   (ins[2]),
        .START   (ins[1]),
        .BS      (ins[0]),
        .CODE    (outs[10:3]),
        .INT_RST (outs[2]),
        .DONE    (outs[1]),
        .RANGE   (outs[0])
    );

endmodule
