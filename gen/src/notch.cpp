#include <algorithm>

#include "geometry.hpp"

namespace windo {

namespace {

constexpr int kPixel = 5;

// running maximum (or minimum) over [x - before, x + after] along rows, then along columns,
// by prefix counts so that each sweep is linear in the raster
std::vector<char> sweep(const std::vector<char>& in, int w, int h, int before, int after, bool grow) {
    std::vector<char> rows(in.size()), out(in.size());
    std::vector<int> prefix(std::size_t(std::max(w, h)) + 1);
    auto window = [&](int length, auto value_at, auto store) {
        prefix[0] = 0;
        for (int k = 0; k < length; ++k)
            prefix[k + 1] = prefix[k] + (value_at(k) ? 1 : 0);
        for (int k = 0; k < length; ++k) {
            const int lo = std::max(0, k - before);
            const int hi = std::min(length - 1, k + after);
            const int ones = prefix[hi + 1] - prefix[lo];
            // past the raster's edge counts as empty for growing and as full for shrinking
            const int span = before + after + 1;
            const int outside = span - (hi - lo + 1);
            store(k, grow ? ones > 0 : ones + outside == span);
        }
    };
    for (int y = 0; y < h; ++y)
        window(
            w, [&](int x) { return in[std::size_t(y) * w + x]; },
            [&](int x, bool v) { rows[std::size_t(y) * w + x] = v; });
    for (int x = 0; x < w; ++x)
        window(
            h, [&](int y) { return rows[std::size_t(y) * w + x]; },
            [&](int y, bool v) { out[std::size_t(y) * w + x] = v; });
    return out;
}

}  // namespace

namespace {

struct Closing {
    int w = 0, h = 0;
    std::vector<char> grid, closed;
};

Closing close(const std::vector<Rect>& material, const Rect& window, int spacing) {
    Closing c;
    c.w = (window.x1 - window.x0) / kPixel;
    c.h = (window.y1 - window.y0) / kPixel;
    if (c.w <= 0 || c.h <= 0)
        return c;
    c.grid.assign(std::size_t(c.w) * c.h, 0);
    for (const auto& r : material)
        for (int y = std::max(0, (r.y0 - window.y0) / kPixel); y < std::min(c.h, (r.y1 - window.y0) / kPixel); ++y)
            for (int x = std::max(0, (r.x0 - window.x0) / kPixel); x < std::min(c.w, (r.x1 - window.x0) / kPixel); ++x)
                c.grid[std::size_t(y) * c.w + x] = 1;

    // a gap of spacing / pixel pixels is legal, one pixel less is not
    const int bridge = spacing / kPixel - 1;
    const int before = bridge / 2;
    const int after = bridge - before;
    const auto grown = sweep(c.grid, c.w, c.h, before, after, true);
    c.closed = sweep(grown, c.w, c.h, after, before, false);
    return c;
}

}  // namespace

Rect find_notch(const std::vector<Rect>& material, const Rect& window, int spacing) {
    const Closing c = close(material, window, spacing);
    // the window's own border is no material edge, so leave a band of it out
    const int band = spacing / kPixel + 1;
    for (int y = band; y < c.h - band; ++y)
        for (int x = band; x < c.w - band; ++x)
            if (c.closed[std::size_t(y) * c.w + x] && !c.grid[std::size_t(y) * c.w + x])
                return Rect{window.x0 + x * kPixel, window.y0 + y * kPixel, window.x0 + (x + 1) * kPixel,
                            window.y0 + (y + 1) * kPixel};
    return Rect{};
}

std::vector<Rect> notch_fill(const std::vector<Rect>& material, const Rect& window, int spacing) {
    const Closing c = close(material, window, spacing);
    const int band = spacing / kPixel + 1;
    std::vector<Rect> fill;
    for (int y = band; y < c.h - band; ++y) {
        int x = band;
        while (x < c.w - band) {
            const auto at = [&](int k) { return c.closed[std::size_t(y) * c.w + k] && !c.grid[std::size_t(y) * c.w + k]; };
            if (!at(x)) {
                ++x;
                continue;
            }
            int end = x;
            while (end < c.w - band && at(end))
                ++end;
            fill.push_back(Rect{window.x0 + x * kPixel, window.y0 + y * kPixel, window.x0 + end * kPixel,
                                window.y0 + (y + 1) * kPixel});
            x = end;
        }
    }
    return fill;
}

}  // namespace windo
