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

// the strip between two shapes that spacing is measured across; a side they share becomes a thin band
inline Rect gap_region(const Rect& a, const Rect& b) {
    auto span = [](int a0, int a1, int b0, int b1, int& lo, int& hi) {
        if (a1 <= b0) {
            lo = a1;
            hi = b0;
        } else if (b1 <= a0) {
            lo = b1;
            hi = a0;
        } else {
            lo = std::max(a0, b0);
            hi = std::min(a1, b1);
        }
        if (hi - lo < 10) {
            const int mid = (lo + hi) / 2;
            lo = mid - 5;
            hi = mid + 5;
        }
    };
    Rect region;
    span(a.x0, a.x1, b.x0, b.x1, region.x0, region.x1);
    span(a.y0, a.y1, b.y0, b.y1, region.y0, region.y1);
    return region;
}

// every 5 nm pixel of the region lies in one of the rectangles
inline bool covered(const Rect& region, const std::vector<Rect>& by) {
    for (int y = region.y0; y < region.y1; y += 5)
        for (int x = region.x0; x < region.x1; x += 5) {
            bool inside = false;
            for (const auto& r : by)
                if (r.x0 <= x && x + 5 <= r.x1 && r.y0 <= y && y + 5 <= r.y1) {
                    inside = true;
                    break;
                }
            if (!inside)
                return false;
        }
    return true;
}

// Where a closing of one net's material by the spacing adds area, two parts of it face each
// other across a gap narrower than the spacing (a notch or slot). Returns that place, or an
// empty rectangle. The square window is stricter than a Euclidean check at diagonal corners.
Rect find_notch(const std::vector<Rect>& material, const Rect& window, int spacing);

// The pieces that a closing by the spacing adds to one net's material: the notches and slots
// that filling with metal removes.
std::vector<Rect> notch_fill(const std::vector<Rect>& material, const Rect& window, int spacing);

struct Shape {
    Layer layer;
    Rect rect;
    int net = -1;    // -1 for shapes that carry no net (implants, wells)
};

}  // namespace windo
