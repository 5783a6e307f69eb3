#include "stick.hpp"

using namespace windo;

namespace {

Stick cdlao22() {
    StickBuilder s("windo_cdlao22_1");
    s.inputs({"A", "B", "C", "D", "CLK", "FCLK"});
    s.outputs({"X"});
    s.nets({"dyn1", "dyn2", "fb1", "fb2", "s1a", "s1b", "s2a", "s2b", "nx"});
    s.probes({"dyn1", "dyn2", "fb1", "fb2"});

    s.column("feedback1").nmos("XFEEDBACKN1", "dyn1", 0.42).pmos("XFEEDBACKP1", "dyn1", 0.42);
    s.column("precharge1").pmos("XPRECHARGE1", "CLK", 0.65);
    s.column("keeper1").pmos("XKEEPER1", "fb1", 0.42, 0.75);
    s.column("a").nmos("XA", "A", 0.42);
    s.column("b").nmos("XB", "B", 0.42);
    s.column("footer1").nmos("XFOOTER1", "FCLK", 0.42);
    s.column("footer2").nmos("XFOOTER2", "FCLK", 0.42);
    s.column("d").nmos("XD", "D", 0.42);
    s.column("c").nmos("XC", "C", 0.42);
    s.column("keeper2").pmos("XKEEPER2", "fb2", 0.42, 0.75);
    s.column("precharge2").pmos("XPRECHARGE2", "CLK", 0.65);
    s.column("nand1").nmos("XNANDN1", "dyn1", 0.5).pmos("XNANDP1", "dyn1", 0.97);
    s.column("nand2").nmos("XNANDN2", "dyn2", 0.5).pmos("XNANDP2", "dyn2", 0.97);
    s.column("feedback2").nmos("XFEEDBACKN2", "dyn2", 0.42).pmos("XFEEDBACKP2", "dyn2", 0.42);

    s.strip(Side::n, "fb1 [XFEEDBACKN1] VGND | dyn1 [XA] s1a [XB] s1b [XFOOTER1] VGND [XFOOTER2] s2b [XD] s2a [XC] dyn2"
                     " | X [XNANDN1] nx [XNANDN2] VGND [XFEEDBACKN2] fb2");
    s.strip(Side::p, "fb1 [XFEEDBACKP1] VPWR [XPRECHARGE1] dyn1 [XKEEPER1] VPWR [XKEEPER2] dyn2 [XPRECHARGE2] VPWR"
                     " [XNANDP1] X [XNANDP2] VPWR [XFEEDBACKP2] fb2");
    return s.stick();
}

StickRegistration registration("windo_cdlao22_1", cdlao22);

}  // namespace
