#include "stick.hpp"

using namespace windo;

namespace {

Stick build() {
    StickBuilder s("case02");
    s.inputs({"I0", "I1"});
    s.outputs({"y0"});
    s.nets({"m0"});
    s.column("g0c0").nmos("g0n0", "I0", 0.42).pmos("g0p0", "I0", 0.42);
    s.column("g0c1").nmos("g0n1", "I1", 0.42).pmos("g0p1", "I1", 0.42);
    s.strip(Side::n, "y0 [g0n0] m0 [g0n1] VGND");
    s.strip(Side::p, "VPWR [g0p0] y0 [g0p1] VPWR");
    return s.stick();
}

StickRegistration registration("case02", build);

}  // namespace
