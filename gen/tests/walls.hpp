#pragma once

#include <vector>

#include "geometry.hpp"

// four bars of the given width round a rectangle, each at the given gap from it
inline std::vector<windo::Rect> ring(const windo::Rect& inside, int gap, int width) {
    const windo::Rect outer = inside.grown(gap + width);
    const windo::Rect inner = inside.grown(gap);
    return {windo::Rect{outer.x0, outer.y0, outer.x1, inner.y0}, windo::Rect{outer.x0, inner.y1, outer.x1, outer.y1},
            windo::Rect{outer.x0, inner.y0, inner.x0, inner.y1}, windo::Rect{inner.x1, inner.y0, outer.x1, inner.y1}};
}
