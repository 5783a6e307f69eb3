#include "stick.hpp"

using namespace windo;

namespace {

// The A B stack is two legs of three nfets and the C stack two legs of two, each pair mirrored
// about its dynamic node, so the legs share dyn1 or dyn2 and keep their own inner nodes.
Stick cdlao21() {
    StickBuilder s("windo_cdlao21_1");
    s.inputs({"A", "B", "C", "CLK", "FCLK"});
    s.outputs({"X"});
    s.nets({"dyn1", "dyn2", "fb1", "fb2", "s1a", "s1b", "s1c", "s1d", "s2a", "s2b", "nx", "pullup", "clkb"});
    s.probes({"dyn1", "dyn2", "fb1", "fb2"});

    // stack 1
    s.column("footer1").nmos("XFOOTER1", "FCLK", 0.65);
    s.column("b").nmos("XB", "B", 0.65);
    s.column("a").nmos("XA", "A", 0.65);
    s.column("a_f2").nmos("XA_F2", "A", 0.65);
    s.column("b_f2").nmos("XB_F2", "B", 0.65);
    s.column("footer1_f2").nmos("XFOOTER1_F2", "FCLK", 0.65);

    // node 1
    s.column("feedback1").nmos("XFEEDBACKN1", "dyn1", 0.42).pmos("XFEEDBACKP1", "dyn1", 0.42);
    s.column("keeper1").pmos("XKEEPER1", "fb1", 0.42, 0.75);
    s.column("precharge1").pmos("XPRECHARGE1", "CLK", 0.63);
    s.column("precharge1_f2").pmos("XPRECHARGE1_F2", "CLK", 0.63);

    // output stage
    s.column("clock").nmos("XCLOCKN", "CLK", 0.65).pmos("XCLOCKP", "CLK", 1.0);
    // XCLEAR is long so that, while CLK is low and a held-on stack fights its precharge device,
    // it can't pull X below 0.9 VDD against the pull-up.
    s.column("clear").nmos("XCLEAR", "clkb", 0.42, 5.0);
    s.column("pullup").pmos("XPULLUP", "VGND", 0.8);
    s.column("nandp1_f2").pmos("XNANDP1_F2", "dyn1", 0.8);
    s.column("nand1").nmos("XNANDN1", "dyn1", 0.63).pmos("XNANDP1", "dyn1", 0.8);
    s.column("nand2").nmos("XNANDN2", "dyn2", 0.65).pmos("XNANDP2", "dyn2", 0.95);
    s.column("nandp2_f2").pmos("XNANDP2_F2", "dyn2", 0.95);
    s.column("pullup_f2").pmos("XPULLUP_F2", "VGND", 0.8);

    // node 2
    s.column("precharge2_f2").pmos("XPRECHARGE2_F2", "CLK", 0.55);
    s.column("precharge2").pmos("XPRECHARGE2", "CLK", 0.55);
    s.column("keeper2").pmos("XKEEPER2", "fb2", 0.42, 0.75);
    s.column("feedback2").nmos("XFEEDBACKN2", "dyn2", 0.42).pmos("XFEEDBACKP2", "dyn2", 0.42);

    // stack 2
    s.column("footer2_f2").nmos("XFOOTER2_F2", "FCLK", 0.65);
    s.column("c_f2").nmos("XC_F2", "C", 0.65);
    s.column("c").nmos("XC", "C", 0.65);
    s.column("footer2").nmos("XFOOTER2", "FCLK", 0.65);

    s.strip(Side::n, "VGND [XFOOTER1] s1b [XB] s1a [XA] dyn1 [XA_F2] s1c [XB_F2] s1d [XFOOTER1_F2] VGND [XFEEDBACKN1] fb1"
                     " | clkb [XCLOCKN] VGND [XCLEAR] X [XNANDN1] nx [XNANDN2] VGND"
                     " | fb2 [XFEEDBACKN2] VGND [XFOOTER2_F2] s2b [XC_F2] dyn2 [XC] s2a [XFOOTER2] VGND");
    s.strip(Side::p, "fb1 [XFEEDBACKP1] VPWR [XKEEPER1] dyn1 [XPRECHARGE1] VPWR [XPRECHARGE1_F2] dyn1"
                     " | clkb [XCLOCKP] VPWR [XPULLUP] pullup [XNANDP1_F2] X [XNANDP1] pullup [XNANDP2] X [XNANDP2_F2] pullup"
                     " [XPULLUP_F2] VPWR [XPRECHARGE2_F2] dyn2 [XPRECHARGE2] VPWR [XKEEPER2] dyn2"
                     " | fb2 [XFEEDBACKP2] VPWR");
    return s.stick();
}

StickRegistration registration("windo_cdlao21_1", cdlao21);

}  // namespace
