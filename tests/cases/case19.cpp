#include "stick.hpp"

using namespace windo;

namespace {

Stick build() {
    StickBuilder s("case19");
    s.inputs({"I1", "I2", "I3"});
    s.outputs({"y0", "y2", "y3", "y6"});
    s.nets({"y1", "y4", "y5", "m0", "m1", "m6"});
    s.column("g0c0").nmos("g0n0", "I1", 0.42).pmos("g0p0", "I1", 0.42);
    s.column("g0c1").nmos("g0n1", "I3", 0.42).pmos("g0p1", "I3", 0.42);
    s.column("g1c0").nmos("g1n0", "I2", 0.42).pmos("g1p0", "I2", 0.42);
    s.column("g1c1").nmos("g1n1", "I3", 0.42).pmos("g1p1", "I3", 0.42);
    s.column("g2c0").nmos("g2n0", "y1", 0.42).pmos("g2p0", "y1", 0.42);
    s.column("g3c0").nmos("g3n0", "I2", 0.42).pmos("g3p0", "I2", 0.42);
    s.column("g4c0").nmos("g4n0", "I2", 0.42).pmos("g4p0", "I2", 0.42);
    s.column("g5c0").nmos("g5n0", "I1", 0.42).pmos("g5p0", "I1", 0.42);
    s.column("g6c0").nmos("g6n0", "y4", 0.42).pmos("g6p0", "y4", 0.42);
    s.column("g6c1").nmos("g6n1", "y5", 0.42).pmos("g6p1", "y5", 0.42);
    s.strip(Side::n, "y0 [g0n0] m0 [g0n1] VGND | y1 [g1n0] m1 [g1n1] VGND | y2 [g2n0] VGND | y3 [g3n0] VGND | y4 [g4n0] VGND | y5 [g5n0] VGND | VGND [g6n0] y6 [g6n1] VGND");
    s.strip(Side::p, "VPWR [g0p0] y0 [g0p1] VPWR | VPWR [g1p0] y1 [g1p1] VPWR | y2 [g2p0] VPWR | y3 [g3p0] VPWR | y4 [g4p0] VPWR | y5 [g5p0] VPWR | VPWR [g6p0] m6 [g6p1] y6");
    return s.stick();
}

StickRegistration registration("case19", build);

}  // namespace
