// written by python3 -m char.verilog --lib build/lib/windo__tt_025C_1v80.lib --lib build/lib/windo__ss_100C_1v60.lib --out build/verilog

`timescale 1ns / 1ps
`default_nettype none

primitive windo_cdlao21_1_state (IQ, CLK, FCLK, A, B, C);
    output IQ;
    input  CLK, FCLK, A, B, C;
    reg    IQ;

    table
    // CLK FCLK A B C : IQ : IQ+
       0   0    ? ? ? : ?  : 0;
       0   1    0 ? 0 : ?  : 0;
       0   1    1 0 0 : ?  : 0;
       0   1    1 1 ? : ?  : -;
       0   1    0 ? 1 : ?  : -;
       0   1    1 0 1 : ?  : -;
       1   0    ? ? ? : ?  : -;
       1   1    1 1 ? : ?  : 1;
       1   1    0 ? 1 : ?  : 1;
       1   1    1 0 1 : ?  : 1;
       1   1    0 ? 0 : ?  : -;
       1   1    1 0 0 : ?  : -;
    endtable
endprimitive

`celldefine
module windo_cdlao21_1 (
    A,
    B,
    C,
    CLK,
    FCLK,
    X
`ifdef USE_POWER_PINS
    , VPWR
    , VGND
    , VPB
    , VNB
`endif
);
    input  A;
    input  B;
    input  C;
    input  CLK;
    input  FCLK;
    output X;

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

    wire IQ;
    windo_cdlao21_1_state statetable0 (IQ, CLK, FCLK, A, B, C);

    wire X_value;
    assign X_value = IQ;
    buf buf0 (X, X_value);

    specify
        // cell_rise and cell_fall at slew index 4, load index 4, the slowest timing group of each pair
        (A +=> X) = (0.2349015, 0.139626);
        (B +=> X) = (0.2408192, 0.1555729);
        (C +=> X) = (0.2127921, 0.1596777);
        (CLK +=> X) = (0.3318037, 0.3125036);
        // FCLK to X takes the CLK rise entry where that is the larger, because CLK and FCLK often rise together
        // FCLK to X has cell_rise alone, which both edges take
        (posedge FCLK => (X +: FCLK)) = (0.3318037, 0.3318037);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
