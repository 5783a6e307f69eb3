// case06, a router case written by tests/write_cases.py --seed 130 --count 20

#include "stick.hpp"

using namespace windo;

namespace {

Stick build() {
    StickBuilder s("case06");
    s.inputs({"I0", "I1"});
    s.outputs({"y1", "y2"});
    s.nets({"y0", "m0", "m1", "m2"});
    s.column("gate0_input0").nmos("XG0N0", "I1", 0.42).pmos("XG0P0", "I1", 0.42);
    s.column("gate0_input1").nmos("XG0N1", "I0", 0.42).pmos("XG0P1", "I0", 0.42);
    s.column("gate1_input0").nmos("XG1N0", "I1", 0.42).pmos("XG1P0", "I1", 0.42);
    s.column("gate1_input1").nmos("XG1N1", "y0", 0.42).pmos("XG1P1", "y0", 0.42);
    s.column("gate2_input0").nmos("XG2N0", "I0", 0.42).pmos("XG2P0", "I0", 0.42);
    s.column("gate2_input1").nmos("XG2N1", "y0", 0.42).pmos("XG2P1", "y0", 0.42);
    s.strip(Side::n, "y0 [XG0N0] m0 [XG0N1] VGND | y1 [XG1N0] m1 [XG1N1] VGND | y2 [XG2N0] m2 [XG2N1] VGND");
    s.strip(Side::p, "VPWR [XG0P0] y0 [XG0P1] VPWR | VPWR [XG1P0] y1 [XG1P1] VPWR | VPWR [XG2P0] y2 [XG2P1] VPWR");
    return s.stick();
}

StickRegistration registration("case06", build);

}  // namespace
