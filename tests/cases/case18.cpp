#include "stick.hpp"

using namespace windo;

namespace {

Stick build() {
    StickBuilder s("case18");
    s.inputs({"I0", "I2", "I3"});
    s.outputs({"y4", "y6"});
    s.nets({"y0", "y1", "y2", "y3", "y5", "m0", "m1", "m3", "m4", "m6"});
    s.column("g0c0").nmos("g0n0", "I3", 0.42).pmos("g0p0", "I3", 0.42);
    s.column("g0c1").nmos("g0n1", "I0", 0.42).pmos("g0p1", "I0", 0.42);
    s.column("g1c0").nmos("g1n0", "I2", 0.42).pmos("g1p0", "I2", 0.42);
    s.column("g1c1").nmos("g1n1", "y0", 0.42).pmos("g1p1", "y0", 0.42);
    s.column("g2c0").nmos("g2n0", "y0", 0.42).pmos("g2p0", "y0", 0.42);
    s.column("g3c0").nmos("g3n0", "I2", 0.42).pmos("g3p0", "I2", 0.42);
    s.column("g3c1").nmos("g3n1", "y2", 0.42).pmos("g3p1", "y2", 0.42);
    s.column("g4c0").nmos("g4n0", "y3", 0.42).pmos("g4p0", "y3", 0.42);
    s.column("g4c1").nmos("g4n1", "I3", 0.42).pmos("g4p1", "I3", 0.42);
    s.column("g5c0").nmos("g5n0", "y1", 0.42).pmos("g5p0", "y1", 0.42);
    s.column("g6c0").nmos("g6n0", "I0", 0.42).pmos("g6p0", "I0", 0.42);
    s.column("g6c1").nmos("g6n1", "y5", 0.42).pmos("g6p1", "y5", 0.42);
    s.strip(Side::n, "y0 [g0n0] m0 [g0n1] VGND | y1 [g1n0] m1 [g1n1] VGND | y2 [g2n0] VGND | y3 [g3n0] m3 [g3n1] VGND | y4 [g4n0] m4 [g4n1] VGND | y5 [g5n0] VGND | y6 [g6n0] m6 [g6n1] VGND");
    s.strip(Side::p, "VPWR [g0p0] y0 [g0p1] VPWR | VPWR [g1p0] y1 [g1p1] VPWR | y2 [g2p0] VPWR | VPWR [g3p0] y3 [g3p1] VPWR | VPWR [g4p0] y4 [g4p1] VPWR | y5 [g5p0] VPWR | VPWR [g6p0] y6 [g6p1] VPWR");
    return s.stick();
}

StickRegistration registration("case18", build);

}  // namespace
