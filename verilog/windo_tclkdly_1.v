// written by python3 -m char.verilog --lib build/lib/windo__tt_025C_1v80.lib --lib build/lib/windo__ss_100C_1v60.lib --out build/verilog

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module windo_tclkdly_1 (
    A,
    Y1,
    Y2
`ifdef USE_POWER_PINS
    , VPWR
    , VGND
    , VPB
    , VNB
`endif
);
    input  A;
    output Y1;
    output Y2;

`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    wire Y1_value;
    wire Y2_value;
    assign Y1_value = ~A;
    assign Y2_value = ~A;
    buf buf0 (Y1, Y1_value);
    buf buf1 (Y2, Y2_value);

    specify
        // cell_rise and cell_fall at slew index 4, load index 4, the slowest timing group of each pair
        (A -=> Y1) = (0.1621722, 0.1471824);
        (A -=> Y2) = (0.5042309, 0.499769);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
