#pragma once

#include <string>
#include <vector>

#include "geometry.hpp"
#include "rules.hpp"

namespace windo {

struct GridNode {
    int i = 0;   // x = i * kRoutePitchX
    int j = 0;   // y = j * kRoutePitchY
    bool operator==(const GridNode& o) const { return i == o.i && j == o.j; }
    bool operator<(const GridNode& o) const { return i < o.i || (i == o.i && j < o.j); }
};

// One place a net must be joined at; reaching any of its nodes is enough. The nodes of a pad
// are one piece of metal already, while alternatives are separate places of which one is taken.
// A pin lists the access nodes of the cell, and the net must hold two of them on li1.
struct Terminal {
    std::vector<GridNode> nodes;
    std::string what;
    bool alternatives = false;
    bool pin = false;
};

struct Port {
    std::string name;
    int net = -1;
    int index = 0;
    std::string klass;   // input, output, bidirectional
    std::string use;     // signal, power, ground
};

struct Label {
    Layer layer;
    Rect rect;
    std::string text;
    int port_index = 0;      // 0 for a plain label
    std::string port_class;
    std::string port_use;
    bool abutment = false;
};

struct CellLayout {
    std::string cell;
    std::string source;      // the stick file, for the generator's own note
    int width = 0;
    int height = 0;
    std::vector<std::string> nets;
    std::vector<Port> ports;
    std::vector<Shape> shapes;
    std::vector<Label> labels;
    std::vector<std::vector<Terminal>> terminals;   // per net
    std::vector<bool> needs_pin;                    // per net: a signal port
    std::vector<std::string> probes;
    std::vector<std::string> notes;                 // placement facts for the log

    int net_id(const std::string& name) const {
        for (std::size_t k = 0; k < nets.size(); ++k)
            if (nets[k] == name)
                return int(k);
        return -1;
    }
    int columns_x() const { return width / rules::kRoutePitchX - 1; }   // router grid columns 1 .. columns_x()
    int rows_y() const { return height / rules::kRoutePitchY - 1; }      // router grid rows 1 .. rows_y()
};

// a point on the kit's li1 track grid, where pins sit
inline bool on_track(int x, int y) {
    return (x - rules::kTrackOffsetX) % rules::kTrackPitchX == 0 && (y - rules::kTrackOffsetY) % rules::kTrackPitchY == 0;
}

}  // namespace windo
