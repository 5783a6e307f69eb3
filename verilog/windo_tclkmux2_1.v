// written by python3 -m char.verilog --lib build/lib/windo__tt_025C_1v80.lib --lib build/lib/windo__ss_100C_1v60.lib --out build/verilog

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module windo_tclkmux2_1 (
    CTRL1,
    CTRL2,
    CLK,
    TAP1,
    TAP2,
    DLY,
    FT1,
    FT2
`ifdef USE_POWER_PINS
    , VPWR
    , VGND
    , VPB
    , VNB
`endif
);
    input  CTRL1;
    input  CTRL2;
    input  CLK;
    input  TAP1;
    input  TAP2;
    output DLY;
    output FT1;
    output FT2;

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

    wire DLY_value;
    wire FT1_value;
    wire FT2_value;
    assign DLY_value = ~CTRL1 | CLK;
    assign FT1_value = (CTRL2 & CLK) | (~CTRL2 & CTRL1 & TAP1) | (~CTRL2 & ~CTRL1);
    assign FT2_value = (CTRL1 & CTRL2 & TAP2) | (CTRL1 & ~CTRL2 & CLK) | (~CTRL1 & CTRL2 & CLK) | (~CTRL1 & ~CTRL2);
    buf buf0 (DLY, DLY_value);
    buf buf1 (FT1, FT1_value);
    buf buf2 (FT2, FT2_value);

    specify
        // cell_rise and cell_fall at slew index 4, load index 4, the slowest timing group of each pair
        (CTRL1 -=> DLY) = (0.1992812, 0.08495359);
        (CLK +=> DLY) = (0.0587277, 0.05980466);
        (CTRL1 -=> FT1) = (0.368392, 0.1617773);
        (CTRL2 => FT1) = (0.2199027, 0.2110436);
        (CLK +=> FT1) = (0.06977207, 0.06696214);
        (TAP1 +=> FT1) = (0.1334628, 0.1324941);
        (CTRL1 => FT2) = (0.2254382, 0.2193178);
        (CTRL2 => FT2) = (0.3780166, 0.319296);
        (CLK +=> FT2) = (0.1369374, 0.1438381);
        (TAP2 +=> FT2) = (0.1465298, 0.1343518);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
