#pragma once

#include <string>
#include <vector>

#include "layout.hpp"
#include "stick.hpp"

namespace windo {

// one gate column's poly, from the devices' own endcaps
struct Leg {
    int column = 0;
    bool has_n = false;
    bool has_p = false;
    int axis = 0;
    int length = 0;
    int low = 0;
    int high = 0;
};

// the poly of one net in one or more neighbouring columns, joined by a bar at its contact
struct Gate {
    std::string net;
    std::vector<Leg> legs;
    bool port = false;
    Where where;
};

struct Owned {
    Rect rect;
    int net;    // -1 for a device's own diffusion
};

// what a poly contact keeps clear of, besides the poly of other gates
struct ContactObstacles {
    std::vector<Owned> ndiff, pdiff, licons, li_pads;
};

// Chooses a contact for every gate by a depth-first search over candidate places, then draws
// each gate's poly, licon and li1 with its terminal. Throws StickError naming the gate that the
// search got no further than.
void place_poly_contacts(const Stick& stick, const std::vector<Gate>& gates, const ContactObstacles& obstacles,
                         CellLayout& cell);

}  // namespace windo
