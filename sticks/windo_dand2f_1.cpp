#include "stick.hpp"

using namespace windo;

namespace {

Stick dand2f() {
    StickBuilder s("windo_dand2f_1");
    s.inputs({"A", "B", "CLK", "FCLK"});
    s.outputs({"X"});
    s.nets({"dyn", "s1", "s2"});
    s.probes({"dyn"});

    s.column("out").nmos("mn_out", "dyn", 0.42).pmos("mp_out", "dyn", 0.97);
    s.column("keep").pmos("mp_keep", "X", 0.42, 0.75);
    s.column("pre").pmos("mp_pre", "CLK", 0.8);
    s.column("a").nmos("mn_a", "A", 0.65);
    s.column("b").nmos("mn_b", "B", 0.65);
    s.column("foot").nmos("mn_foot", "FCLK", 0.65);

    s.strip(Side::n, "X [mn_out] VGND | dyn [mn_a] s1 [mn_b] s2 [mn_foot] VGND");
    s.strip(Side::p, "X [mp_out] VPWR [mp_keep] dyn [mp_pre] VPWR");
    return s.stick();
}

StickRegistration registration("windo_dand2f_1", dand2f);

}  // namespace
