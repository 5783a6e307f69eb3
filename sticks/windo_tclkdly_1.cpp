#include "stick.hpp"

using namespace windo;

namespace {

// Seven stage positions, each an nfet pair in series under one pfet. Every position keeps
// a column for a second pfet finger, and mirrored pairs share their ground node across an
// empty column, so that retuning widths or moving a tap never changes the footprint.
// A pfet wider than 0.97 um is drawn as two fingers, XP<k> and XP<k>_F2, of the netlist's
// one device XP<k>.
struct Position {
    const char* in;
    const char* out;
    const char* mid;
    double pfet_width;
    double nfet_width;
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
        const bool two_fingers = at.pfet_width > 0.97;
        const double finger_width = two_fingers ? at.pfet_width / 2 : at.pfet_width;
        const bool mirrored = k % 2 == 1;

        const std::string upper_nfet = "XNA" + tag, lower_nfet = "XNB" + tag;
        const std::string pfet = "XP" + tag, pfet_finger = pfet + "_F2";
        auto upper = [&] { s.column("upper" + tag).nmos(upper_nfet, at.in, at.nfet_width).pmos(pfet, at.in, finger_width); };
        auto lower = [&] { s.column("lower" + tag).nmos(lower_nfet, at.in, at.nfet_width); };
        auto finger = [&] {
            if (two_fingers)
                s.column("finger" + tag).pmos(pfet_finger, at.in, finger_width);
            else
                s.column("finger" + tag);
        };

        const std::string out = at.out, mid = at.mid;
        if (!mirrored) {
            upper();
            lower();
            finger();
            n_order += (k ? " | " : "") + out + " [" + upper_nfet + "] " + mid + " [" + lower_nfet + "] VGND";
            p_order += (k ? " | " : "") + std::string("VPWR [") + pfet + "] " + out +
                       (two_fingers ? " [" + pfet_finger + "] VPWR" : "");
        } else {
            s.column("between" + tag);
            finger();
            lower();
            upper();
            n_order += " [" + lower_nfet + "] " + mid + " [" + upper_nfet + "] " + out;
            p_order += std::string(" | ") + (two_fingers ? "VPWR [" + pfet_finger + "] " : "") + out + " [" + pfet + "] VPWR";
        }
    }
    s.strip(Side::n, n_order);
    s.strip(Side::p, p_order);
    return s.stick();
}

StickRegistration registration("windo_tclkdly_1", tclkdly);

}  // namespace
