// case12, a router case written by tests/write_cases.py --seed 130 --count 20

#include "stick.hpp"

using namespace windo;

namespace {

Stick build() {
    StickBuilder s("case12");
    s.inputs({"I0", "I1", "I2"});
    s.outputs({"y2", "y3", "y4"});
    s.nets({"y0", "y1", "m0", "m2", "m3", "m4"});
    s.column("gate0_input0").nmos("XG0N0", "I1", 0.42).pmos("XG0P0", "I1", 0.42);
    s.column("gate0_input1").nmos("XG0N1", "I0", 0.42).pmos("XG0P1", "I0", 0.42);
    s.column("gate1_input0").nmos("XG1N0", "y0", 0.42).pmos("XG1P0", "y0", 0.42);
    s.column("gate2_input0").nmos("XG2N0", "y0", 0.42).pmos("XG2P0", "y0", 0.42);
    s.column("gate2_input1").nmos("XG2N1", "y1", 0.42).pmos("XG2P1", "y1", 0.42);
    s.column("gate3_input0").nmos("XG3N0", "I0", 0.42).pmos("XG3P0", "I0", 0.42);
    s.column("gate3_input1").nmos("XG3N1", "y1", 0.42).pmos("XG3P1", "y1", 0.42);
    s.column("gate4_input0").nmos("XG4N0", "I0", 0.42).pmos("XG4P0", "I0", 0.42);
    s.column("gate4_input1").nmos("XG4N1", "I2", 0.42).pmos("XG4P1", "I2", 0.42);
    s.strip(Side::n, "y0 [XG0N0] m0 [XG0N1] VGND | y1 [XG1N0] VGND | y2 [XG2N0] m2 [XG2N1] VGND | VGND [XG3N0] y3 [XG3N1] VGND | VGND [XG4N0] y4 [XG4N1] VGND");
    s.strip(Side::p, "VPWR [XG0P0] y0 [XG0P1] VPWR | y1 [XG1P0] VPWR | VPWR [XG2P0] y2 [XG2P1] VPWR | VPWR [XG3P0] m3 [XG3P1] y3 | VPWR [XG4P0] m4 [XG4P1] y4");
    return s.stick();
}

StickRegistration registration("case12", build);

}  // namespace
