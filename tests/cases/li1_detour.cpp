#include "stick.hpp"

using namespace windo;

namespace {

Stick build() {
    StickBuilder s("li1_detour");
    s.inputs({"I0", "I1"});
    s.outputs({"y1", "y2"});
    s.nets({"y0"});
    s.column("g0c0").nmos("g0n0", "I0", 0.42).pmos("g0p0", "I0", 0.42);
    s.column("g1c0").nmos("g1n0", "I1", 0.42).pmos("g1p0", "I1", 0.42);
    s.column("g2c0").nmos("g2n0", "y0", 0.42).pmos("g2p0", "y0", 0.42);
    s.strip(Side::n, "y0 [g0n0] VGND | y1 [g1n0] VGND | y2 [g2n0] VGND");
    s.strip(Side::p, "y0 [g0p0] VPWR | y1 [g1p0] VPWR | y2 [g2p0] VPWR");
    return s.stick();
}

StickRegistration registration("li1_detour", build);

}  // namespace
