#include "stick.hpp"

using namespace windo;

namespace {

Stick build() {
    StickBuilder s("case08");
    s.inputs({"I0", "I1"});
    s.outputs({"y0", "y1", "y2"});
    s.nets({"m0", "m2"});
    s.column("g0c0").nmos("g0n0", "I0", 0.42).pmos("g0p0", "I0", 0.42);
    s.column("g0c1").nmos("g0n1", "I1", 0.42).pmos("g0p1", "I1", 0.42);
    s.column("g1c0").nmos("g1n0", "I1", 0.42).pmos("g1p0", "I1", 0.42);
    s.column("g2c0").nmos("g2n0", "I0", 0.42).pmos("g2p0", "I0", 0.42);
    s.column("g2c1").nmos("g2n1", "I1", 0.42).pmos("g2p1", "I1", 0.42);
    s.strip(Side::n, "y0 [g0n0] m0 [g0n1] VGND | y1 [g1n0] VGND | y2 [g2n0] m2 [g2n1] VGND");
    s.strip(Side::p, "VPWR [g0p0] y0 [g0p1] VPWR | y1 [g1p0] VPWR | VPWR [g2p0] y2 [g2p1] VPWR");
    return s.stick();
}

StickRegistration registration("case08", build);

}  // namespace
