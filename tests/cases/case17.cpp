#include "stick.hpp"

using namespace windo;

namespace {

Stick build() {
    StickBuilder s("case17");
    s.inputs({"I0", "I1", "I3"});
    s.outputs({"y3", "y4", "y5"});
    s.nets({"y0", "y1", "y2", "m0", "m1", "m2", "m4"});
    s.column("g0c0").nmos("g0n0", "I1", 0.42).pmos("g0p0", "I1", 0.42);
    s.column("g0c1").nmos("g0n1", "I0", 0.42).pmos("g0p1", "I0", 0.42);
    s.column("g1c0").nmos("g1n0", "I1", 0.42).pmos("g1p0", "I1", 0.42);
    s.column("g1c1").nmos("g1n1", "I3", 0.42).pmos("g1p1", "I3", 0.42);
    s.column("g2c0").nmos("g2n0", "y0", 0.42).pmos("g2p0", "y0", 0.42);
    s.column("g2c1").nmos("g2n1", "y1", 0.42).pmos("g2p1", "y1", 0.42);
    s.column("g3c0").nmos("g3n0", "y0", 0.42).pmos("g3p0", "y0", 0.42);
    s.column("g4c0").nmos("g4n0", "I0", 0.42).pmos("g4p0", "I0", 0.42);
    s.column("g4c1").nmos("g4n1", "y2", 0.42).pmos("g4p1", "y2", 0.42);
    s.column("g5c0").nmos("g5n0", "I3", 0.42).pmos("g5p0", "I3", 0.42);
    s.strip(Side::n, "y0 [g0n0] m0 [g0n1] VGND | VGND [g1n0] y1 [g1n1] VGND | y2 [g2n0] m2 [g2n1] VGND | y3 [g3n0] VGND | VGND [g4n0] y4 [g4n1] VGND | y5 [g5n0] VGND");
    s.strip(Side::p, "VPWR [g0p0] y0 [g0p1] VPWR | VPWR [g1p0] m1 [g1p1] y1 | VPWR [g2p0] y2 [g2p1] VPWR | y3 [g3p0] VPWR | VPWR [g4p0] m4 [g4p1] y4 | y5 [g5p0] VPWR");
    return s.stick();
}

StickRegistration registration("case17", build);

}  // namespace
