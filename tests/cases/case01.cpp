// case01, a router case written by tests/write_cases.py --seed 130 --count 20

#include "stick.hpp"

using namespace windo;

namespace {

Stick build() {
    StickBuilder s("case01");
    s.inputs({"I0", "I1"});
    s.outputs({"y0"});
    s.nets({"m0"});
    s.column("gate0_input0").nmos("XG0N0", "I1", 0.42).pmos("XG0P0", "I1", 0.42);
    s.column("gate0_input1").nmos("XG0N1", "I0", 0.42).pmos("XG0P1", "I0", 0.42);
    s.strip(Side::n, "y0 [XG0N0] m0 [XG0N1] VGND");
    s.strip(Side::p, "VPWR [XG0P0] y0 [XG0P1] VPWR");
    return s.stick();
}

StickRegistration registration("case01", build);

}  // namespace
