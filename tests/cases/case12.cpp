#include "stick.hpp"

using namespace windo;

namespace {

Stick build() {
    StickBuilder s("case12");
    s.inputs({"I0", "I1", "I2"});
    s.outputs({"y2", "y3", "y4"});
    s.nets({"y0", "y1", "m0", "m2", "m3", "m4"});
    s.column("g0c0").nmos("g0n0", "I1", 0.42).pmos("g0p0", "I1", 0.42);
    s.column("g0c1").nmos("g0n1", "I0", 0.42).pmos("g0p1", "I0", 0.42);
    s.column("g1c0").nmos("g1n0", "y0", 0.42).pmos("g1p0", "y0", 0.42);
    s.column("g2c0").nmos("g2n0", "y0", 0.42).pmos("g2p0", "y0", 0.42);
    s.column("g2c1").nmos("g2n1", "y1", 0.42).pmos("g2p1", "y1", 0.42);
    s.column("g3c0").nmos("g3n0", "I0", 0.42).pmos("g3p0", "I0", 0.42);
    s.column("g3c1").nmos("g3n1", "y1", 0.42).pmos("g3p1", "y1", 0.42);
    s.column("g4c0").nmos("g4n0", "I0", 0.42).pmos("g4p0", "I0", 0.42);
    s.column("g4c1").nmos("g4n1", "I2", 0.42).pmos("g4p1", "I2", 0.42);
    s.strip(Side::n, "y0 [g0n0] m0 [g0n1] VGND | y1 [g1n0] VGND | y2 [g2n0] m2 [g2n1] VGND | VGND [g3n0] y3 [g3n1] VGND | VGND [g4n0] y4 [g4n1] VGND");
    s.strip(Side::p, "VPWR [g0p0] y0 [g0p1] VPWR | y1 [g1p0] VPWR | VPWR [g2p0] y2 [g2p1] VPWR | VPWR [g3p0] m3 [g3p1] y3 | VPWR [g4p0] m4 [g4p1] y4");
    return s.stick();
}

StickRegistration registration("case12", build);

}  // namespace
