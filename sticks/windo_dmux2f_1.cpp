#include "stick.hpp"

using namespace windo;

namespace {

// The data inputs sit next to dyn and the selects next to the footer. A0 and A1 may be high in
// precharge, so s1 and s2 are charged with dyn and a select that rises with its data low shares
// no charge with it.
Stick dmux2f() {
    StickBuilder s("windo_dmux2f_1");
    s.inputs({"A0", "A1", "S", "SN", "CLK", "FCLK"});
    s.outputs({"X"});
    s.nets({"dyn", "fb", "s1", "s2", "foot"});
    s.probes({"dyn", "fb"});

    s.column("output").nmos("XOUTN", "dyn", 0.68).pmos("XOUTP", "dyn", 0.97);
    s.column("keeper").nmos("XFEEDBACKN", "dyn", 0.68).pmos("XKEEPER", "fb", 0.42, 1.0);
    s.column("precharge").pmos("XPRECHARGE", "CLK", 0.97);

    // stacks
    // The feedback pfet stands over the first footer finger. Over XA1 it left FCLK's pin without an access point.
    s.column("a1").nmos("XA1", "A1", 0.68);
    s.column("s").nmos("XS", "S", 0.68);
    s.column("footer").nmos("XFOOTER", "FCLK", 0.68).pmos("XFEEDBACKP", "dyn", 0.42);
    s.column("footer_f2").nmos("XFOOTER_F2", "FCLK", 0.68);
    s.column("sn").nmos("XSN", "SN", 0.68);
    s.column("a0").nmos("XA0", "A0", 0.68);

    s.strip(Side::n, "X [XOUTN] VGND [XFEEDBACKN] fb | dyn [XA1] s1 [XS] foot [XFOOTER] VGND [XFOOTER_F2] foot"
                     " [XSN] s2 [XA0] dyn");
    s.strip(Side::p, "X [XOUTP] VPWR [XKEEPER] dyn [XPRECHARGE] VPWR [XFEEDBACKP] fb");
    return s.stick();
}

StickRegistration registration("windo_dmux2f_1", dmux2f);

}  // namespace
