#include "magwriter.hpp"

#include <algorithm>
#include <map>
#include <stdexcept>
#include <tuple>
#include <vector>

#include "rules.hpp"

namespace windo {

using namespace rules;

namespace {

constexpr int kUnit = 5;    // nm per Magic unit at magscale 1 2
constexpr int kTimestamp = 0;

int unit(int nm) {
    if (nm % kUnit != 0)
        throw std::runtime_error("coordinate " + std::to_string(nm) + " nm is off the 5 nm grid");
    return nm / kUnit;
}

// a raster of one plane in Magic units; each pixel holds the type painted last by priority
class Raster {
public:
    Raster(int x0, int y0, int x1, int y1) : x0_(x0), y0_(y0), w_(x1 - x0), h_(y1 - y0), cells_(std::size_t(w_) * h_, -1) {}

    void paint(const Rect& r, int type, int priority, std::vector<int>& priorities) {
        for (int y = std::max(r.y0, y0_); y < std::min(r.y1, y0_ + h_); ++y)
            for (int x = std::max(r.x0, x0_); x < std::min(r.x1, x0_ + w_); ++x) {
                int& cell = cells_[std::size_t(y - y0_) * w_ + (x - x0_)];
                if (cell < 0 || priorities[cell] < priority)
                    cell = type;
            }
    }
    int at(int x, int y) const { return cells_[std::size_t(y - y0_) * w_ + (x - x0_)]; }

    // maximal horizontal runs, merged downward while the run repeats exactly
    std::vector<Rect> rects(int type) const {
        std::vector<Rect> done;
        std::map<std::pair<int, int>, int> open;   // (x0, x1) -> y0 of a run still growing
        for (int y = 0; y <= h_; ++y) {
            std::map<std::pair<int, int>, int> runs;
            if (y < h_) {
                int x = 0;
                while (x < w_) {
                    if (cells_[std::size_t(y) * w_ + x] != type) {
                        ++x;
                        continue;
                    }
                    int end = x;
                    while (end < w_ && cells_[std::size_t(y) * w_ + end] == type)
                        ++end;
                    runs[{x, end}] = y;
                    x = end;
                }
            }
            std::map<std::pair<int, int>, int> next;
            for (const auto& [span, start] : open) {
                if (runs.count(span))
                    next[span] = start;
                else
                    done.push_back(Rect{span.first + x0_, start + y0_, span.second + x0_, y + y0_});
            }
            for (const auto& [span, start] : runs)
                if (!next.count(span))
                    next[span] = start;
            open = next;
        }
        std::sort(done.begin(), done.end(), [](const Rect& a, const Rect& b) {
            return std::tie(a.y0, a.x0, a.y1, a.x1) < std::tie(b.y0, b.x0, b.y1, b.x1);
        });
        return done;
    }

private:
    int x0_, y0_, w_, h_;
    std::vector<int> cells_;
};

struct Plane {
    std::vector<Layer> types;   // highest priority first
};

Rect to_units(const Rect& r) { return Rect{unit(r.x0), unit(r.y0), unit(r.x1), unit(r.y1)}; }

}  // namespace

void write_mag(const CellLayout& cell, std::ostream& out) {
    const int margin = 400;
    Rect frame = Rect{-margin, -margin, cell.width + margin, cell.height + margin};
    for (const auto& shape : cell.shapes)
        frame = frame.unite(shape.rect);
    const Rect box = to_units(frame);

    // a contact lives on two planes: the lower plane's list holds it, the upper one keeps clear of it
    const std::vector<std::pair<std::vector<Layer>, std::vector<Layer>>> planes = {
        {{Layer::nwell, Layer::pwell}, {}},
        {{Layer::ndiffc, Layer::pdiffc, Layer::polycont, Layer::nmos, Layer::pmoshvt, Layer::ndiff, Layer::pdiff, Layer::poly}, {}},
        {{Layer::viali, Layer::locali}, {Layer::ndiffc, Layer::pdiffc, Layer::polycont}},
        {{Layer::metal1}, {Layer::viali}},
    };

    std::map<Layer, std::vector<Rect>> tiles;
    for (const auto& [types, below] : planes) {
        std::vector<int> priorities(int(Layer::count), 0);
        for (std::size_t k = 0; k < types.size(); ++k)
            priorities[int(types[k])] = int(types.size() - k) + 1;
        for (Layer layer : below)
            priorities[int(layer)] = int(types.size()) + 2;
        Raster raster(box.x0, box.y0, box.x1, box.y1);
        for (const auto& shape : cell.shapes) {
            const bool mine = std::find(types.begin(), types.end(), shape.layer) != types.end();
            const bool other = std::find(below.begin(), below.end(), shape.layer) != below.end();
            if (mine || other)
                raster.paint(to_units(shape.rect), int(shape.layer), priorities[int(shape.layer)], priorities);
        }
        if (types.front() == Layer::ndiffc) {
            // every poly crossing of diffusion must be a drawn transistor
            std::vector<int> diff_priority(int(Layer::count), 1);
            Raster poly(box.x0, box.y0, box.x1, box.y1), diff(box.x0, box.y0, box.x1, box.y1);
            for (const auto& shape : cell.shapes) {
                if (shape.layer == Layer::poly)
                    poly.paint(to_units(shape.rect), 1, 1, diff_priority);
                if (shape.layer == Layer::ndiff || shape.layer == Layer::pdiff)
                    diff.paint(to_units(shape.rect), 1, 1, diff_priority);
            }
            for (int y = box.y0; y < box.y1; ++y)
                for (int x = box.x0; x < box.x1; ++x)
                    if (poly.at(x, y) == 1 && diff.at(x, y) == 1) {
                        const int type = raster.at(x, y);
                        if (type != int(Layer::nmos) && type != int(Layer::pmoshvt))
                            throw std::runtime_error("poly crosses diffusion outside a transistor at (" +
                                                     std::to_string(x * kUnit) + ", " + std::to_string(y * kUnit) + ") nm");
                    }
        }
        for (Layer layer : types)
            tiles[layer] = raster.rects(int(layer));
    }

    out << "magic\n";
    out << "tech sky130A\n";
    out << "magscale 1 2\n";
    out << "timestamp " << kTimestamp << "\n";
    const std::vector<Layer> order = {Layer::nwell,  Layer::pwell,    Layer::nmos,   Layer::pmoshvt, Layer::ndiff,
                                      Layer::pdiff,  Layer::ndiffc,   Layer::pdiffc, Layer::poly,    Layer::polycont,
                                      Layer::locali, Layer::viali,    Layer::metal1};
    for (Layer layer : order) {
        const auto& list = tiles[layer];
        if (list.empty())
            continue;
        out << "<< " << magic_name(layer) << " >>\n";
        for (const auto& r : list)
            out << "rect " << r.x0 << " " << r.y0 << " " << r.x1 << " " << r.y1 << "\n";
    }

    out << "<< labels >>\n";
    for (const auto& label : cell.labels) {
        const Rect r = to_units(label.rect);
        if (label.port_index > 0) {
            out << "flabel " << magic_name(label.layer) << " s " << r.x0 << " " << r.y0 << " " << r.x1 << " " << r.y1
                << " 0 FreeSans 200 0 0 0 " << label.text << "\n";
            out << "port " << label.port_index << " nsew " << label.port_use << " " << label.port_class
                << (label.abutment ? " abutment" : "") << "\n";
        } else {
            out << "rlabel " << magic_name(label.layer) << " s " << r.x0 << " " << r.y0 << " " << r.x1 << " " << r.y1
                << " 0 " << label.text << "\n";
        }
    }

    const int w = unit(cell.width);
    const int h = unit(cell.height);
    out << "<< properties >>\n";
    out << "string FIXED_BBOX 0 0 " << w << " " << h << "\n";
    out << "string GENERATOR windo-gen " << cell.cell << " from " << cell.source << "\n";
    out << "string LEFclass CORE\n";
    out << "string LEFsite unithd\n";
    out << "string LEFsymmetry X Y R90\n";
    out << "string MASKHINTS_HVTP 0 " << unit(kHvtpBottom) << " " << w << " " << unit(kHvtpTop) << "\n";
    out << "string MASKHINTS_NSDM 0 " << unit(kNsdmBottom) << " " << w << " " << unit(kNsdmTop) << "\n";
    out << "string MASKHINTS_PSDM 0 " << unit(kPsdmBottom) << " " << w << " " << unit(kPsdmTop) << "\n";
    out << "<< end >>\n";
}

}  // namespace windo
