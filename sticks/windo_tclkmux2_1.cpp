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
    s.column("lane_ctrl1_n");
    s.column("ctrl1_n_1").nmos("XCTRL1N1", "CTRL1", 0.65).pmos("XCTRL1P", "CTRL1", 0.84);
    s.column("ctrl1_n_2").nmos("XCTRL1N2", "CTRL1", 0.65);

    // DLY = CTRL1 ? CLK : VPWR
    s.column("lane_dly");
    s.column("dly_1").nmos("XDLYN", "CTRL1", 0.42).pmos("XDLYPULLUP", "CTRL1", 0.42);
    s.column("dly_2").pmos("XDLYP1", "ctrl1_n", 0.84);
    s.column("dly_3").pmos("XDLYP2", "ctrl1_n", 0.84);
    s.column("dly_4").pmos("XDLYP3", "ctrl1_n", 0.84);

    // ft1_m = CTRL1 ? TAP1 : VPWR
    s.column("lane_ft1_m");
    s.column("ft1_m_1").pmos("XTAP1P1", "ctrl1_n", 0.63);
    s.column("ft1_m_2").pmos("XTAP1P2", "ctrl1_n", 0.63);
    s.column("ft1_m_3").nmos("XTAP1N", "CTRL1", 0.42).pmos("XFT1PULLUP", "CTRL1", 0.42);

    // FT1 = CTRL2 ? CLK : ft1_m
    s.column("ft1_1").nmos("XMID1N", "ctrl2_n", 0.42).pmos("XCLK1P1", "ctrl2_n", 0.63);
    s.column("lane_ft1");
    s.column("ft1_2").nmos("XCLK1N", "CTRL2", 0.42).pmos("XMID1P1", "CTRL2", 0.63);
    s.column("ft1_3").pmos("XMID1P2", "CTRL2", 0.63);
    s.column("ft1_4").pmos("XCLK1P2", "ctrl2_n", 0.63);

    // ctrl2_n
    s.column("lane_ctrl2_n");
    s.column("ctrl2_n_1").nmos("XCTRL2N1", "CTRL2", 0.65).pmos("XCTRL2P", "CTRL2", 0.84);
    s.column("ctrl2_n_2").nmos("XCTRL2N2", "CTRL2", 0.65);

    // ft2_m0 = CTRL2 ? CLK : VPWR
    s.column("lane_ft2_m0");
    s.column("ft2_m0_1").nmos("XCLKRUNN", "CTRL2", 0.42).pmos("XFT2PULLUP", "CTRL2", 0.42);
    s.column("ft2_m0_2").pmos("XCLKRUNP1", "ctrl2_n", 0.63);
    s.column("ft2_m0_3").pmos("XCLKRUNP2", "ctrl2_n", 0.63);

    // ft2_m1 = CTRL2 ? TAP2 : CLK
    s.column("ft2_m1_1").nmos("XTAP2N", "CTRL2", 0.42).pmos("XCLKTESTP1", "CTRL2", 0.63);
    s.column("lane_ft2_m1");
    s.column("ft2_m1_2").nmos("XCLKTESTN", "ctrl2_n", 0.42).pmos("XTAP2P1", "ctrl2_n", 0.63);
    s.column("ft2_m1_3").pmos("XTAP2P2", "ctrl2_n", 0.63);
    s.column("ft2_m1_4").pmos("XCLKTESTP2", "CTRL2", 0.63);

    // FT2 = CTRL1 ? ft2_m1 : ft2_m0
    s.column("ft2_1").nmos("XMID21N", "CTRL1", 0.42).pmos("XMID20P1", "CTRL1", 0.63);
    s.column("lane_ft2");
    s.column("ft2_2").nmos("XMID20N", "ctrl1_n", 0.42).pmos("XMID21P1", "ctrl1_n", 0.63);
    s.column("ft2_3").pmos("XMID21P2", "ctrl1_n", 0.63);
    s.column("ft2_4").pmos("XMID20P2", "CTRL1", 0.63);

    s.strip(Side::n,
            "ctrl1_n [XCTRL1N1] VGND [XCTRL1N2] ctrl1_n"
            " | CLK [XDLYN] DLY"
            " | TAP1 [XTAP1N] ft1_m"
            " | ft1_m [XMID1N] FT1 [XCLK1N] CLK"
            " | ctrl2_n [XCTRL2N1] VGND [XCTRL2N2] ctrl2_n"
            " | CLK [XCLKRUNN] ft2_m0"
            " | TAP2 [XTAP2N] ft2_m1 [XCLKTESTN] CLK"
            " | ft2_m1 [XMID21N] FT2 [XMID20N] ft2_m0");
    s.strip(Side::p,
            "ctrl1_n [XCTRL1P] VPWR"
            " | VPWR [XDLYPULLUP] DLY [XDLYP1] CLK [XDLYP2] DLY [XDLYP3] CLK"
            " | ft1_m [XTAP1P1] TAP1 [XTAP1P2] ft1_m [XFT1PULLUP] VPWR"
            " | CLK [XCLK1P1] FT1 [XMID1P1] ft1_m [XMID1P2] FT1 [XCLK1P2] CLK"
            " | ctrl2_n [XCTRL2P] VPWR"
            " | VPWR [XFT2PULLUP] ft2_m0 [XCLKRUNP1] CLK [XCLKRUNP2] ft2_m0"
            " | CLK [XCLKTESTP1] ft2_m1 [XTAP2P1] TAP2 [XTAP2P2] ft2_m1 [XCLKTESTP2] CLK"
            " | ft2_m0 [XMID20P1] FT2 [XMID21P1] ft2_m1 [XMID21P2] FT2 [XMID20P2] ft2_m0");
    return s.stick();
}

StickRegistration registration("windo_tclkmux2_1", tclkmux2);

}  // namespace
