`timescale 1ns / 1ps
`default_nettype none

module twinsite__a22o_nand_2 (
    X,
    A1,
    A2,
    B1,
    B2
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);

    output X;
    input  A1;
    input  A2;
    input  B1;
    input  B2;
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
    inout  VPB;
    inout  VNB;
`endif

    assign X = (A1 & A2) | (B1 & B2);

endmodule

`default_nettype wire
