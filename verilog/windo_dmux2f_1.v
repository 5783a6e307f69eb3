// written by python3 -m char.verilog --lib build/lib/windo__tt_025C_1v80.lib --lib build/lib/windo__ss_100C_1v60.lib --out build/verilog

`timescale 1ns / 1ps
`default_nettype none

primitive windo_dmux2f_1_state (IQ, CLK, FCLK, A0, A1, S, SN);
    output IQ;
    input  CLK, FCLK, A0, A1, S, SN;
    reg    IQ;

    table
    // CLK FCLK A0 A1 S SN : IQ : IQ+
       0   0    ?  ?  ? ?  : ?  : 0;
       0   1    0  0  ? ?  : ?  : 0;
       0   1    1  0  ? 0  : ?  : 0;
       0   1    0  1  0 ?  : ?  : 0;
       0   1    1  1  0 0  : ?  : 0;
       0   1    ?  1  1 ?  : ?  : -;
       0   1    1  0  ? 1  : ?  : -;
       0   1    1  1  0 1  : ?  : -;
       1   0    ?  ?  ? ?  : ?  : -;
       1   1    ?  1  1 ?  : ?  : 1;
       1   1    1  0  ? 1  : ?  : 1;
       1   1    1  1  0 1  : ?  : 1;
       1   1    0  0  ? ?  : ?  : -;
       1   1    1  0  ? 0  : ?  : -;
       1   1    0  1  0 ?  : ?  : -;
       1   1    1  1  0 0  : ?  : -;
    endtable
endprimitive

`celldefine
module windo_dmux2f_1 (
    A0,
    A1,
    S,
    SN,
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
    input  A0;
    input  A1;
    input  S;
    input  SN;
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
    windo_dmux2f_1_state statetable0 (IQ, CLK, FCLK, A0, A1, S, SN);

    wire X_value;
    assign X_value = IQ;
    buf buf0 (X, X_value);

    specify
        // cell_rise and cell_fall at slew index 4, load index 4, the slowest timing group of each pair
        (A0 +=> X) = (0.2109016, 0.06546815);
        (A1 +=> X) = (0.2116013, 0.06610913);
        (S +=> X) = (0.2133999, 0.08000584);
        (SN +=> X) = (0.2124689, 0.07906581);
        (CLK +=> X) = (0.2087545, 0.2254254);
        // FCLK to X takes the CLK rise entry where that is the larger, because CLK and FCLK often rise together
        // FCLK to X has cell_rise alone, which both edges take
        (posedge FCLK => (X +: FCLK)) = (0.2087545, 0.2087545);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
