#include "stick.hpp"

using namespace windo;

namespace {

// The precharge pfet has a column of its own. Over the nfet on A the generator found no room
// for both poly contacts, and the n strip only carries VGND through it.
Stick dor2f() {
    StickBuilder s("windo_dor2f_1");
    s.inputs({"A", "B", "CLK", "FCLK"});
    s.outputs({"X"});
    s.nets({"dyn", "fb", "foot"});
    s.probes({"dyn", "fb"});

    s.column("output").nmos("XOUTN", "dyn", 0.5).pmos("XOUTP", "dyn", 0.97);
    s.column("precharge").pmos("XPRECHARGE", "CLK", 0.97);
    s.column("footer").nmos("XFOOTER", "FCLK", 0.55).pmos("XKEEPER", "fb", 0.42, 1.0);
    s.column("a").nmos("XA", "A", 0.68);
    s.column("b").nmos("XB", "B", 0.68);
    s.column("feedback").nmos("XFEEDBACKN", "dyn", 0.42).pmos("XFEEDBACKP", "dyn", 0.42);

    s.strip(Side::n, "X [XOUTN] VGND [XFOOTER] foot [XA] dyn [XB] foot | VGND [XFEEDBACKN] fb");
    s.strip(Side::p, "X [XOUTP] VPWR [XPRECHARGE] dyn [XKEEPER] VPWR [XFEEDBACKP] fb");
    return s.stick();
}

StickRegistration registration("windo_dor2f_1", dor2f);

}  // namespace
