#include "stick.hpp"

using namespace windo;

namespace {

// Each two-input multiplexer pairs its transmission gates so that a column carries one
// control on both strips, the nfet of one gate under the pfet of the other. An empty lane
// column in each block gives the output's n and p contacts a free li1 track between them.
Stick tclkmux2() {
    StickBuilder s("windo_tclkmux2_1");
    s.inputs({"CTRL1", "CTRL2", "CLK", "TAP1", "TAP2"});
    s.outputs({"DLY", "FT1", "FT2"});
    s.nets({"ctrl1_n", "ctrl2_n", "ft1_m", "ft2_m0", "ft2_m1"});
    s.probes({"ft1_m", "ft2_m0", "ft2_m1"});

    // ctrl1_n
    s.column("lane_inv1");
    s.column("inv1a").nmos("mn_inv1a", "CTRL1", 0.65).pmos("mp_inv1", "CTRL1", 0.84);
    s.column("inv1b").nmos("mn_inv1b", "CTRL1", 0.65);

    // DLY = CTRL1 ? CLK : VPWR
    s.column("lane_dly");
    s.column("dly0").nmos("mn_dly", "CTRL1", 0.42).pmos("mp_dly_up", "CTRL1", 0.42);
    s.column("dly1").pmos("mp_dly1", "ctrl1_n", 0.84);
    s.column("dly2").pmos("mp_dly2", "ctrl1_n", 0.84);
    s.column("dly3").pmos("mp_dly3", "ctrl1_n", 0.84);

    // ft1_m = CTRL1 ? TAP1 : VPWR
    s.column("lane_tap1");
    s.column("tap1a").pmos("mp_tap1a", "ctrl1_n", 0.63);
    s.column("tap1b").pmos("mp_tap1b", "ctrl1_n", 0.63);
    s.column("tap1c").nmos("mn_tap1", "CTRL1", 0.42).pmos("mp_ft1_up", "CTRL1", 0.42);

    // FT1 = CTRL2 ? CLK : ft1_m
    s.column("ft1a").nmos("mn_mid1", "ctrl2_n", 0.42).pmos("mp_clk1a", "ctrl2_n", 0.63);
    s.column("lane_ft1");
    s.column("ft1b").nmos("mn_clk1", "CTRL2", 0.42).pmos("mp_mid1a", "CTRL2", 0.63);
    s.column("ft1c").pmos("mp_mid1b", "CTRL2", 0.63);
    s.column("ft1d").pmos("mp_clk1b", "ctrl2_n", 0.63);

    // ctrl2_n
    s.column("lane_inv2");
    s.column("inv2a").nmos("mn_inv2a", "CTRL2", 0.65).pmos("mp_inv2", "CTRL2", 0.84);
    s.column("inv2b").nmos("mn_inv2b", "CTRL2", 0.65);

    // ft2_m0 = CTRL2 ? CLK : VPWR
    s.column("lane_m0");
    s.column("m0a").nmos("mn_run", "CTRL2", 0.42).pmos("mp_ft2_up", "CTRL2", 0.42);
    s.column("m0b").pmos("mp_run_a", "ctrl2_n", 0.63);
    s.column("m0c").pmos("mp_run_b", "ctrl2_n", 0.63);

    // ft2_m1 = CTRL2 ? TAP2 : CLK
    s.column("m1a").nmos("mn_tap2", "CTRL2", 0.42).pmos("mp_test_a", "CTRL2", 0.63);
    s.column("lane_m1");
    s.column("m1b").nmos("mn_test", "ctrl2_n", 0.42).pmos("mp_tap2a", "ctrl2_n", 0.63);
    s.column("m1c").pmos("mp_tap2b", "ctrl2_n", 0.63);
    s.column("m1d").pmos("mp_test_b", "CTRL2", 0.63);

    // FT2 = CTRL1 ? ft2_m1 : ft2_m0
    s.column("ft2a").nmos("mn_mid21", "CTRL1", 0.42).pmos("mp_mid20a", "CTRL1", 0.63);
    s.column("lane_ft2");
    s.column("ft2b").nmos("mn_mid20", "ctrl1_n", 0.42).pmos("mp_mid21a", "ctrl1_n", 0.63);
    s.column("ft2c").pmos("mp_mid21b", "ctrl1_n", 0.63);
    s.column("ft2d").pmos("mp_mid20b", "CTRL1", 0.63);

    s.strip(Side::n,
            "ctrl1_n [mn_inv1a] VGND [mn_inv1b] ctrl1_n"
            " | CLK [mn_dly] DLY"
            " | TAP1 [mn_tap1] ft1_m"
            " | ft1_m [mn_mid1] FT1 [mn_clk1] CLK"
            " | ctrl2_n [mn_inv2a] VGND [mn_inv2b] ctrl2_n"
            " | CLK [mn_run] ft2_m0"
            " | TAP2 [mn_tap2] ft2_m1 [mn_test] CLK"
            " | ft2_m1 [mn_mid21] FT2 [mn_mid20] ft2_m0");
    s.strip(Side::p,
            "ctrl1_n [mp_inv1] VPWR"
            " | VPWR [mp_dly_up] DLY [mp_dly1] CLK [mp_dly2] DLY [mp_dly3] CLK"
            " | ft1_m [mp_tap1a] TAP1 [mp_tap1b] ft1_m [mp_ft1_up] VPWR"
            " | CLK [mp_clk1a] FT1 [mp_mid1a] ft1_m [mp_mid1b] FT1 [mp_clk1b] CLK"
            " | ctrl2_n [mp_inv2] VPWR"
            " | VPWR [mp_ft2_up] ft2_m0 [mp_run_a] CLK [mp_run_b] ft2_m0"
            " | CLK [mp_test_a] ft2_m1 [mp_tap2a] TAP2 [mp_tap2b] ft2_m1 [mp_test_b] CLK"
            " | ft2_m0 [mp_mid20a] FT2 [mp_mid21a] ft2_m1 [mp_mid21b] FT2 [mp_mid20b] ft2_m0");
    return s.stick();
}

StickRegistration registration("windo_tclkmux2_1", tclkmux2);

}  // namespace
