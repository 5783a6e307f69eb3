#include <algorithm>

#include "geometry.hpp"

namespace windo {

namespace {

constexpr int kPixel = 5;

// running maximum (or minimum) over [x - before, x + after] along rows, then along columns
std::vector<char> sweep(const std::vector<char>& in, int w, int h, int before, int after, bool grow) {
    std::vector<char> rows(in.size()), out(in.size());
    for (int y = 0; y < h; ++y)
        for (int x = 0; x < w; ++x) {
            char value = grow ? 0 : 1;
            for (int k = std::max(0, x - before); k <= std::min(w - 1, x + after); ++k) {
                const char cell = in[std::size_t(y) * w + k];
                value = grow ? std::max(value, cell) : std::min(value, cell);
            }
            rows[std::size_t(y) * w + x] = value;
        }
    for (int x = 0; x < w; ++x)
        for (int y = 0; y < h; ++y) {
            char value = grow ? 0 : 1;
            for (int k = std::max(0, y - before); k <= std::min(h - 1, y + after); ++k) {
                const char cell = rows[std::size_t(k) * w + x];
                value = grow ? std::max(value, cell) : std::min(value, cell);
            }
            out[std::size_t(y) * w + x] = value;
        }
    return out;
}

}  // namespace

Rect find_notch(const std::vector<Rect>& material, const Rect& window, int spacing) {
    const int w = (window.x1 - window.x0) / kPixel;
    const int h = (window.y1 - window.y0) / kPixel;
    if (w <= 0 || h <= 0)
        return Rect{};
    std::vector<char> grid(std::size_t(w) * h, 0);
    for (const auto& r : material)
        for (int y = std::max(0, (r.y0 - window.y0) / kPixel); y < std::min(h, (r.y1 - window.y0) / kPixel); ++y)
            for (int x = std::max(0, (r.x0 - window.x0) / kPixel); x < std::min(w, (r.x1 - window.x0) / kPixel); ++x)
                grid[std::size_t(y) * w + x] = 1;

    // a gap of spacing / pixel pixels is legal, one pixel less is not
    const int bridge = spacing / kPixel - 1;
    const int before = bridge / 2;
    const int after = bridge - before;
    const auto grown = sweep(grid, w, h, before, after, true);
    const auto closed = sweep(grown, w, h, after, before, false);

    // the window's own border is no material edge, so leave a band of it out
    const int band = spacing / kPixel + 1;
    for (int y = band; y < h - band; ++y)
        for (int x = band; x < w - band; ++x)
            if (closed[std::size_t(y) * w + x] && !grid[std::size_t(y) * w + x])
                return Rect{window.x0 + x * kPixel, window.y0 + y * kPixel, window.x0 + (x + 1) * kPixel,
                            window.y0 + (y + 1) * kPixel};
    return Rect{};
}

}  // namespace windo
