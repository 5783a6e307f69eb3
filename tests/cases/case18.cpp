// case18, a router case written by tests/write_cases.py --seed 130 --count 20

#include "stick.hpp"

using namespace windo;

namespace {

Stick build() {
    StickBuilder s("case18");
    s.inputs({"I0", "I2", "I3"});
    s.outputs({"y4", "y6"});
    s.nets({"y0", "y1", "y2", "y3", "y5", "m0", "m1", "m3", "m4", "m6"});
    s.column("gate0_input0").nmos("XG0N0", "I3", 0.42).pmos("XG0P0", "I3", 0.42);
    s.column("gate0_input1").nmos("XG0N1", "I0", 0.42).pmos("XG0P1", "I0", 0.42);
    s.column("gate1_input0").nmos("XG1N0", "I2", 0.42).pmos("XG1P0", "I2", 0.42);
    s.column("gate1_input1").nmos("XG1N1", "y0", 0.42).pmos("XG1P1", "y0", 0.42);
    s.column("gate2_input0").nmos("XG2N0", "y0", 0.42).pmos("XG2P0", "y0", 0.42);
    s.column("gate3_input0").nmos("XG3N0", "I2", 0.42).pmos("XG3P0", "I2", 0.42);
    s.column("gate3_input1").nmos("XG3N1", "y2", 0.42).pmos("XG3P1", "y2", 0.42);
    s.column("gate4_input0").nmos("XG4N0", "y3", 0.42).pmos("XG4P0", "y3", 0.42);
    s.column("gate4_input1").nmos("XG4N1", "I3", 0.42).pmos("XG4P1", "I3", 0.42);
    s.column("gate5_input0").nmos("XG5N0", "y1", 0.42).pmos("XG5P0", "y1", 0.42);
    s.column("gate6_input0").nmos("XG6N0", "I0", 0.42).pmos("XG6P0", "I0", 0.42);
    s.column("gate6_input1").nmos("XG6N1", "y5", 0.42).pmos("XG6P1", "y5", 0.42);
    s.strip(Side::n, "y0 [XG0N0] m0 [XG0N1] VGND | y1 [XG1N0] m1 [XG1N1] VGND | y2 [XG2N0] VGND | y3 [XG3N0] m3 [XG3N1] VGND | y4 [XG4N0] m4 [XG4N1] VGND | y5 [XG5N0] VGND | y6 [XG6N0] m6 [XG6N1] VGND");
    s.strip(Side::p, "VPWR [XG0P0] y0 [XG0P1] VPWR | VPWR [XG1P0] y1 [XG1P1] VPWR | y2 [XG2P0] VPWR | VPWR [XG3P0] y3 [XG3P1] VPWR | VPWR [XG4P0] y4 [XG4P1] VPWR | y5 [XG5P0] VPWR | VPWR [XG6P0] y6 [XG6P1] VPWR");
    return s.stick();
}

StickRegistration registration("case18", build);

}  // namespace
