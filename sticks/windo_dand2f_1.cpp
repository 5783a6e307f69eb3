#include "stick.hpp"

using namespace windo;

namespace {

Stick dand2f() {
    StickBuilder s("windo_dand2f_1");
    s.inputs({"A", "B", "CLK", "FCLK"});
    s.outputs({"X"});
    s.nets({"dyn", "s1", "s2"});
    s.probes({"dyn"});

    s.column("output").nmos("XOUTN", "dyn", 0.42).pmos("XOUTP", "dyn", 0.97);
    s.column("keeper").pmos("XKEEPER", "X", 0.42, 0.75);
    s.column("precharge").pmos("XPRECHARGE", "CLK", 0.8);
    s.column("a").nmos("XA", "A", 0.65);
    s.column("b").nmos("XB", "B", 0.65);
    s.column("footer").nmos("XFOOTER", "FCLK", 0.65);

    s.strip(Side::n, "X [XOUTN] VGND | dyn [XA] s1 [XB] s2 [XFOOTER] VGND");
    s.strip(Side::p, "X [XOUTP] VPWR [XKEEPER] dyn [XPRECHARGE] VPWR");
    return s.stick();
}

StickRegistration registration("windo_dand2f_1", dand2f);

}  // namespace
