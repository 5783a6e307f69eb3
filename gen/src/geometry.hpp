#pragma once

#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

namespace windo {

// drawn layers, named after the Magic types they become
enum class Layer {
    nwell,
    pwell,
    ndiff,
    pdiff,
    nmos,       // scnmos
    pmoshvt,    // scpmoshvt
    poly,
    ndiffc,
    pdiffc,
    polycont,
    locali,
    viali,      // mcon
    metal1,
    via1,
    metal2,
    count
};

const char* magic_name(Layer layer);

struct Rect {
    int x0 = 0, y0 = 0, x1 = 0, y1 = 0;

    int width() const { return x1 - x0; }
    int height() const { return y1 - y0; }
    long area() const { return long(width()) * height(); }
    bool empty() const { return x1 <= x0 || y1 <= y0; }

    static Rect centred(int cx, int cy, int w, int h) {
        return Rect{cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h};
    }
    Rect grown(int d) const { return Rect{x0 - d, y0 - d, x1 + d, y1 + d}; }
    Rect unite(const Rect& o) const {
        return Rect{std::min(x0, o.x0), std::min(y0, o.y0), std::max(x1, o.x1), std::max(y1, o.y1)};
    }
    bool overlaps(const Rect& o) const {
        return x0 < o.x1 && o.x0 < x1 && y0 < o.y1 && o.y0 < y1;
    }
    bool touches(const Rect& o) const {
        return x0 <= o.x1 && o.x0 <= x1 && y0 <= o.y1 && o.y0 <= y1;
    }
    bool contains(const Rect& o) const {
        return x0 <= o.x0 && y0 <= o.y0 && o.x1 <= x1 && o.y1 <= y1;
    }
    bool operator==(const Rect& o) const {
        return x0 == o.x0 && y0 == o.y0 && x1 == o.x1 && y1 == o.y1;
    }
};

// Gap between two rectangles as the Euclidean distance between their nearest points,
// zero when they touch or overlap. The kit's decks measure corner to corner this way.
inline double gap(const Rect& a, const Rect& b) {
    const double dx = std::max({0, b.x0 - a.x1, a.x0 - b.x1});
    const double dy = std::max({0, b.y0 - a.y1, a.y0 - b.y1});
    return std::sqrt(dx * dx + dy * dy);
}

// two shapes of different nets break a spacing rule, or touch
inline bool within(const Rect& a, const Rect& b, int spacing) {
    return gap(a, b) < spacing - 1e-9;
}

// Where a closing of one net's material by the spacing adds area, two parts of it face each
// other across a gap narrower than the spacing (a notch or slot). Returns that place, or an
// empty rectangle. The square window is stricter than a Euclidean check at diagonal corners.
Rect find_notch(const std::vector<Rect>& material, const Rect& window, int spacing);

struct Shape {
    Layer layer;
    Rect rect;
    int net = -1;    // -1 for shapes that carry no net (implants, wells)
};

}  // namespace windo
