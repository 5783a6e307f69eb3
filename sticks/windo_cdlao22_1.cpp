#include "stick.hpp"

using namespace windo;

namespace {

Stick cdlao22() {
    StickBuilder s("windo_cdlao22_1");
    s.inputs({"A", "B", "C", "D", "CLK", "FCLK"});
    s.outputs({"X"});
    s.nets({"dyn1", "dyn2", "fb1", "fb2", "s1a", "s1b", "s2a", "s2b", "nx"});
    s.probes({"dyn1", "dyn2", "fb1", "fb2"});

    s.column("fb1").nmos("mn_fb1", "dyn1", 0.42).pmos("mp_fb1", "dyn1", 0.42);
    s.column("pre1").pmos("mp_pre1", "CLK", 0.65);
    s.column("keep1").pmos("mp_keep1", "fb1", 0.42, 0.75);
    s.column("a").nmos("mn_a", "A", 0.42);
    s.column("b").nmos("mn_b", "B", 0.42);
    s.column("foot1").nmos("mn_foot1", "FCLK", 0.42);
    s.column("foot2").nmos("mn_foot2", "FCLK", 0.42);
    s.column("d").nmos("mn_d", "D", 0.42);
    s.column("c").nmos("mn_c", "C", 0.42);
    s.column("keep2").pmos("mp_keep2", "fb2", 0.42, 0.75);
    s.column("pre2").pmos("mp_pre2", "CLK", 0.65);
    s.column("x1").nmos("mn_x1", "dyn1", 0.5).pmos("mp_x1", "dyn1", 0.97);
    s.column("x2").nmos("mn_x2", "dyn2", 0.5).pmos("mp_x2", "dyn2", 0.97);
    s.column("fb2").nmos("mn_fb2", "dyn2", 0.42).pmos("mp_fb2", "dyn2", 0.42);

    s.strip(Side::n, "fb1 [mn_fb1] VGND | dyn1 [mn_a] s1a [mn_b] s1b [mn_foot1] VGND [mn_foot2] s2b [mn_d] s2a [mn_c] dyn2"
                     " | X [mn_x1] nx [mn_x2] VGND [mn_fb2] fb2");
    s.strip(Side::p, "fb1 [mp_fb1] VPWR [mp_pre1] dyn1 [mp_keep1] VPWR [mp_keep2] dyn2 [mp_pre2] VPWR [mp_x1] X"
                     " [mp_x2] VPWR [mp_fb2] fb2");
    return s.stick();
}

StickRegistration registration("windo_cdlao22_1", cdlao22);

}  // namespace
