`timescale 1ns / 1ps
`default_nettype none

// well tap: no logic, the wells are tied to the supplies inside
module twinsite__tapvpwrvgnd_2 (
`ifdef USE_POWER_PINS
    VGND,
    VPWR
`endif
);

`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VPWR;
`endif

endmodule

`default_nettype wire
