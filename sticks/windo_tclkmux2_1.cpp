#include "stick.hpp"

using namespace windo;

namespace {

// Each complement control comes from an inverter beside the gates it drives, so no complement
// net crosses the cell. ctrl1_n_a drives the DLY pfets, whose channels couple CLK into it, and
// its nfet is two 0.65 um fingers. The other inverters are 0.42 um on both sides.
Stick tclkmux2() {
    StickBuilder s("windo_tclkmux2_1");
    s.inputs({"CTRL1", "CTRL2", "CLK", "TAP1", "TAP2"});
    s.outputs({"DLY", "FT1", "FT2"});
    s.nets({"ctrl1_n_a", "ctrl1_n_b", "ctrl2_n_a", "ctrl2_n_b", "ft1_m", "ft2_m0", "ft2_m1"});
    s.probes({"ft1_m", "ft2_m0", "ft2_m1"});

    // DLY = CTRL1 ? CLK : VPWR
    s.column("dly_1").nmos("XDLYN", "CTRL1", 0.42).pmos("XDLYPULLUP", "CTRL1", 0.42);
    s.column("dly_2").pmos("XDLYP1", "ctrl1_n_a", 0.84);
    s.column("dly_3").pmos("XDLYP2", "ctrl1_n_a", 0.84);
    s.column("dly_4").pmos("XDLYP3", "ctrl1_n_a", 0.84);

    // ctrl1_n_a
    s.column("ctrl1_n_a_1").nmos("XCTRL1N_A1", "CTRL1", 0.65).pmos("XCTRL1P_A", "CTRL1", 0.42);
    s.column("ctrl1_n_a_2").nmos("XCTRL1N_A2", "CTRL1", 0.65);

    // ft1_m = CTRL1 ? TAP1 : VPWR
    s.column("ft1_m_1").pmos("XTAP1P1", "ctrl1_n_a", 0.63);
    s.column("ft1_m_2").pmos("XTAP1P2", "ctrl1_n_a", 0.63);
    s.column("ft1_m_3").nmos("XTAP1N", "CTRL1", 0.42).pmos("XFT1PULLUP", "CTRL1", 0.42);

    // FT1 = CTRL2 ? CLK : ft1_m
    s.column("ft1_1").pmos("XMID1P2", "CTRL2", 0.63);
    s.column("ft1_2").nmos("XCLK1N", "CTRL2", 0.42).pmos("XMID1P1", "CTRL2", 0.63);
    s.column("ft1_3").nmos("XMID1N", "ctrl2_n_b", 0.42).pmos("XCLK1P2", "ctrl2_n_b", 0.63);
    s.column("ft1_4").pmos("XCLK1P1", "ctrl2_n_b", 0.63);

    // ctrl2_n_b and ctrl2_n_a share their ground and supply nodes
    s.column("ctrl2_n_b").nmos("XCTRL2N_B", "CTRL2", 0.42).pmos("XCTRL2P_B", "CTRL2", 0.42);
    s.column("ctrl2_n_a").nmos("XCTRL2N_A", "CTRL2", 0.42).pmos("XCTRL2P_A", "CTRL2", 0.42);

    // ft2_m1 = CTRL2 ? TAP2 : CLK
    s.column("ft2_m1_1").nmos("XTAP2N", "CTRL2", 0.42).pmos("XCLKTESTP1", "CTRL2", 0.63);
    // The cell's one empty column. Without it the router ends with TAP2 and CTRL1 in conflict.
    s.column("lane_ft2_m1");
    s.column("ft2_m1_2").nmos("XCLKTESTN", "ctrl2_n_a", 0.42).pmos("XTAP2P1", "ctrl2_n_a", 0.63);
    s.column("ft2_m1_3").pmos("XTAP2P2", "ctrl2_n_a", 0.63);
    s.column("ft2_m1_4").pmos("XCLKTESTP2", "CTRL2", 0.63);

    // ft2_m0 = CTRL2 ? CLK : VPWR
    s.column("ft2_m0_1").nmos("XCLKRUNN", "CTRL2", 0.42).pmos("XFT2PULLUP", "CTRL2", 0.42);
    s.column("ft2_m0_2").pmos("XCLKRUNP2", "ctrl2_n_a", 0.63);
    s.column("ft2_m0_3").pmos("XCLKRUNP1", "ctrl2_n_a", 0.63);

    // FT2 = CTRL1 ? ft2_m1 : ft2_m0
    s.column("ft2_1").pmos("XMID21P1", "ctrl1_n_b", 0.63);
    s.column("ft2_2").nmos("XMID20N", "ctrl1_n_b", 0.42).pmos("XMID21P2", "ctrl1_n_b", 0.63);
    s.column("ft2_3").nmos("XMID21N", "CTRL1", 0.42).pmos("XMID20P1", "CTRL1", 0.63);
    s.column("ft2_4").pmos("XMID20P2", "CTRL1", 0.63);

    // ctrl1_n_b
    s.column("ctrl1_n_b").nmos("XCTRL1N_B", "CTRL1", 0.42).pmos("XCTRL1P_B", "CTRL1", 0.42);

    // The n strip runs from TAP2 to FT2 as one diffusion, so ft2_m0 and the CLK node between
    // ft2_m1 and ft2_m0 span the pfet-only columns between their nfets.
    s.strip(Side::n,
            "DLY [XDLYN] CLK"
            " | ctrl1_n_a [XCTRL1N_A1] VGND [XCTRL1N_A2] ctrl1_n_a"
            " | TAP1 [XTAP1N] ft1_m"
            " | CLK [XCLK1N] FT1 [XMID1N] ft1_m"
            " | ctrl2_n_b [XCTRL2N_B] VGND [XCTRL2N_A] ctrl2_n_a"
            " | TAP2 [XTAP2N] ft2_m1 [XCLKTESTN] CLK [XCLKRUNN] ft2_m0 [XMID20N] FT2 [XMID21N] ft2_m1"
            " | ctrl1_n_b [XCTRL1N_B] VGND");
    s.strip(Side::p,
            "VPWR [XDLYPULLUP] DLY [XDLYP1] CLK [XDLYP2] DLY [XDLYP3] CLK"
            " | ctrl1_n_a [XCTRL1P_A] VPWR"
            " | ft1_m [XTAP1P1] TAP1 [XTAP1P2] ft1_m [XFT1PULLUP] VPWR"
            " | FT1 [XMID1P2] ft1_m [XMID1P1] FT1 [XCLK1P2] CLK [XCLK1P1] FT1"
            " | ctrl2_n_b [XCTRL2P_B] VPWR [XCTRL2P_A] ctrl2_n_a"
            " | CLK [XCLKTESTP1] ft2_m1 [XTAP2P1] TAP2 [XTAP2P2] ft2_m1 [XCLKTESTP2] CLK"
            " | VPWR [XFT2PULLUP] ft2_m0 [XCLKRUNP2] CLK [XCLKRUNP1] ft2_m0"
            " | FT2 [XMID21P1] ft2_m1 [XMID21P2] FT2 [XMID20P1] ft2_m0 [XMID20P2] FT2"
            " | VPWR [XCTRL1P_B] ctrl1_n_b");
    return s.stick();
}

StickRegistration registration("windo_tclkmux2_1", tclkmux2);

}  // namespace
