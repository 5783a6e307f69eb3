// written by python3 -m char.verilog --lib build/lib/windo__tt_025C_1v80.lib --lib build/lib/windo__ss_100C_1v60.lib --out build/verilog

`timescale 1ns / 1ps
`default_nettype none

primitive windo_dor2f_1_state (IQ, CLK, FCLK, A, B);
    output IQ;
    input  CLK, FCLK, A, B;
    reg    IQ;

    table
    // CLK FCLK A B : IQ : IQ+
       0   0    ? ? : ?  : 0;
       0   1    0 0 : ?  : 0;
       0   1    1 ? : ?  : -;
       0   1    0 1 : ?  : -;
       1   0    ? ? : ?  : -;
       1   1    1 ? : ?  : 1;
       1   1    0 1 : ?  : 1;
       1   1    0 0 : ?  : -;
    endtable
endprimitive

`celldefine
module windo_dor2f_1 (
    A,
    B,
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
    windo_dor2f_1_state statetable0 (IQ, CLK, FCLK, A, B);

    wire X_value;
    assign X_value = IQ;
    buf buf0 (X, X_value);

    specify
        // cell_rise and cell_fall at slew index 4, load index 4, the slowest timing group of each pair
        (A +=> X) = (0.1764486, 0.05461395);
        (B +=> X) = (0.1760919, 0.05435814);
        (CLK +=> X) = (0.1913881, 0.2000873);
        // FCLK to X takes the CLK rise entry where that is the larger, because CLK and FCLK often rise together
        // FCLK to X has cell_rise alone, which both edges take
        (posedge FCLK => (X +: FCLK)) = (0.1913881, 0.1913881);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
