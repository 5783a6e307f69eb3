#include "stick.hpp"

using namespace windo;

namespace {

// Seven stage positions, each an nfet pair in series under one pfet. Every position keeps
// a column for a second pfet finger, and mirrored pairs share their ground node across an
// empty column, so that retuning widths or moving a tap never changes the footprint.
struct Position {
    const char* in;
    const char* out;
    const char* mid;
    double p;      // total pfet width
    double n;      // width of each nfet
};

const Position kPositions[] = {
    {"A", "Y1", "s1", 0.75, 0.42},
    {"Y1", "n1", "s2", 1.2, 0.5},
    {"n1", "n2", "s3", 0.97, 0.42},
    {"n2", "n3", "s4", 0.64, 0.42},
    {"n3", "Y2", "s5", 0.75, 0.42},
    {"VGND", "spare1", "s6", 0.97, 0.42},
    {"VGND", "spare2", "s7", 0.97, 0.42},
};

Stick tclkdly() {
    StickBuilder s("windo_tclkdly_1");
    s.inputs({"A"});
    s.outputs({"Y1", "Y2"});
    s.nets({"n1", "n2", "n3", "spare1", "spare2", "s1", "s2", "s3", "s4", "s5", "s6", "s7"});
    s.probes({"n1", "n2", "n3"});

    std::string n_order, p_order;
    const int count = int(sizeof(kPositions) / sizeof(kPositions[0]));
    for (int k = 0; k < count; ++k) {
        const Position& at = kPositions[k];
        const std::string tag = std::to_string(k + 1);
        const bool fingers = at.p > 0.97;
        const double finger = fingers ? at.p / 2 : at.p;
        const bool mirrored = k % 2 == 1;
        const std::string na = "[mn_a" + tag + "]", nb = "[mn_b" + tag + "]";
        const std::string p1 = "[mp" + tag + "]", p2 = "[mp" + tag + "f]";
        auto top = [&] { s.column("top" + tag).nmos("mn_a" + tag, at.in, at.n).pmos("mp" + tag, at.in, finger); };
        auto foot = [&] { s.column("foot" + tag).nmos("mn_b" + tag, at.in, at.n); };
        auto spare_finger = [&] {
            if (fingers)
                s.column("finger" + tag).pmos("mp" + tag + "f", at.in, finger);
            else
                s.column("finger" + tag);
        };
        const std::string out = at.out, mid = at.mid;
        if (!mirrored) {
            top();
            foot();
            spare_finger();
            n_order += (k ? " | " : "") + out + " " + na + " " + mid + " " + nb + " VGND";
            p_order += (k ? " | " : "") + std::string("VPWR ") + p1 + " " + out + (fingers ? " " + p2 + " VPWR" : "");
        } else {
            s.column("between" + tag);
            spare_finger();
            foot();
            top();
            n_order += " " + nb + " " + mid + " " + na + " " + out;
            p_order += std::string(" | ") + (fingers ? "VPWR " + p2 + " " : "") + out + " " + p1 + " VPWR";
        }
    }
    s.strip(Side::n, n_order);
    s.strip(Side::p, p_order);
    return s.stick();
}

StickRegistration registration("windo_tclkdly_1", tclkdly);

}  // namespace
