#include "stick.hpp"

using namespace windo;

namespace {

Stick build() {
    StickBuilder s("case09");
    s.inputs({"I0", "I1", "I2"});
    s.outputs({"y0", "y2", "y3"});
    s.nets({"y1", "m0", "m2", "m3"});
    s.column("g0c0").nmos("g0n0", "I1", 0.42).pmos("g0p0", "I1", 0.42);
    s.column("g0c1").nmos("g0n1", "I2", 0.42).pmos("g0p1", "I2", 0.42);
    s.column("g1c0").nmos("g1n0", "I2", 0.42).pmos("g1p0", "I2", 0.42);
    s.column("g2c0").nmos("g2n0", "I1", 0.42).pmos("g2p0", "I1", 0.42);
    s.column("g2c1").nmos("g2n1", "y1", 0.42).pmos("g2p1", "y1", 0.42);
    s.column("g3c0").nmos("g3n0", "I0", 0.42).pmos("g3p0", "I0", 0.42);
    s.column("g3c1").nmos("g3n1", "I2", 0.42).pmos("g3p1", "I2", 0.42);
    s.strip(Side::n, "y0 [g0n0] m0 [g0n1] VGND | y1 [g1n0] VGND | VGND [g2n0] y2 [g2n1] VGND | y3 [g3n0] m3 [g3n1] VGND");
    s.strip(Side::p, "VPWR [g0p0] y0 [g0p1] VPWR | y1 [g1p0] VPWR | VPWR [g2p0] m2 [g2p1] y2 | VPWR [g3p0] y3 [g3p1] VPWR");
    return s.stick();
}

StickRegistration registration("case09", build);

}  // namespace
