#include "place.hpp"

#include <algorithm>
#include <map>
#include <set>

#include "cell_template.hpp"
#include "poly_contacts.hpp"
#include "rules.hpp"

namespace windo {

using namespace rules;

namespace {

// Every move widens a gap and none narrows one. A width step is met by one added site and a
// break by two, so the loop settles by its third round, and the count only bounds it.
constexpr int kColumnRounds = 64;

// diffusion beyond a contact's centre at a segment end (licon.5c)
constexpr int kEndReach = kLicon / 2 + kDiffEncloseLiconOneWay;

struct ColumnPlaces {
    std::vector<int> left, right;   // node x on each side of a column
    int width = 0;

    int axis(int column) const { return (left[column] + right[column]) / 2; }
    int slot_x(int slot) const { return slot % 2 == 0 ? left[slot / 2] : right[slot / 2]; }
};

// sites per column, enough for its longest gate between two contacts
std::vector<int> size_columns(const Stick& stick, const std::set<std::string>& nets) {
    std::vector<int> spans;
    for (const auto& column : stick.columns) {
        int length = 0;
        for (const auto* device : {column.n ? &*column.n : nullptr, column.p ? &*column.p : nullptr}) {
            if (!device)
                continue;
            if (device->width < kDeviceWidthMin)
                throw StickError(device->where, "device " + device->name + " is narrower than 0.42 um");
            const bool n_side = column.n && &*column.n == device;
            const int widest = n_side ? kNwellBottom - kNDiffToNwell - kNDiffBottom
                                      : kPDiffTop - kNwellBottom - kNwellEnclosePDiff;
            if (device->width > widest)
                throw StickError(device->where, "device " + device->name + " is wider than the row allows (" +
                                                    std::to_string(widest) + " nm); draw it as fingers");
            if (!nets.count(device->gate))
                throw StickError(device->where, "unknown net " + device->gate + " on the gate of " + device->name);
            length = std::max(length, device->length);
        }
        // a column with no device is a spare: no poly, so a free track for li1 across the middle
        int span = 1;
        while (kSiteWidth * span - kLicon - 2 * kLiconToGate < length)
            ++span;
        spans.push_back(span);
    }
    return spans;
}

ColumnPlaces set_positions(const std::vector<int>& spans, const std::vector<int>& gap_after) {
    ColumnPlaces places;
    int x = kEdgeNode;
    for (std::size_t c = 0; c < spans.size(); ++c) {
        places.left.push_back(x);
        places.right.push_back(x + kSiteWidth * spans[c]);
        x = places.right[c] + gap_after[c];
    }
    places.width = x + kEdgeNode;
    return places;
}

// room between the right device's gate and the left device's diffusion beyond its own gate
int room(const ColumnPlaces& places, const WidthStep& step) {
    return (places.axis(step.left_column + 1) - step.right->length / 2) -
           (places.axis(step.left_column) - step.left->length / 2 + step.left->length);
}

// Columns move apart by whole sites where two devices of different width share a node
// (poly.7 against poly.4) or where one diffusion segment ends near the start of the next.
ColumnPlaces place_columns(const std::vector<int>& spans, const Strips& strips) {
    std::vector<int> gap_after(spans.size(), 0);
    for (int round = 0; round < kColumnRounds; ++round) {
        const ColumnPlaces places = set_positions(spans, gap_after);
        bool moved = false;
        for (const auto& step : strips.width_steps)
            if (room(places, step) < kDiffBeyondGate + kPolyToDiff) {
                gap_after[step.left_column] += kSiteWidth;
                moved = true;
            }
        for (const auto& gap : strips.breaks) {
            const int distance = places.left[gap.second] - places.right[gap.first];
            if (distance < 2 * kEndReach + kDiffSpacing) {
                gap_after[gap.second - 1] += kSiteWidth;
                moved = true;
            }
        }
        if (!moved)
            break;
    }
    return set_positions(spans, gap_after);
}

// A net leaves its region through one contact, and a rail through one per site. A net that
// joins nothing else needs none.
void choose_diffusion_contacts(const Stick& stick, const CellLayout& cell, const ColumnPlaces& places,
                               std::vector<Region>& regions) {
    std::map<std::string, int> uses;
    for (const auto& region : regions)
        ++uses[region.net];
    for (const auto& column : stick.columns) {
        std::set<std::string> gate_nets;
        if (column.n)
            gate_nets.insert(column.n->gate);
        if (column.p)
            gate_nets.insert(column.p->gate);
        for (const auto& name : gate_nets)
            ++uses[name];
    }
    for (const auto& port : cell.ports)
        uses[port.name] += 1;
    for (const auto& probe : stick.probes)
        uses[probe] += 1;

    for (auto& region : regions) {
        const bool rail = region.net == "VGND" || region.net == "VPWR";
        if (uses[region.net] < 2) {
            if (region.segment_start || region.segment_end)
                throw StickError(region.where, "net " + region.net + " ends a segment and joins nothing");
            continue;
        }
        if (rail) {
            for (int slot = region.first; slot <= region.last; ++slot)
                if (region.contacts.empty() || places.slot_x(slot) >= places.slot_x(region.contacts.back()) + kSiteWidth)
                    region.contacts.push_back(slot);
        } else {
            region.contacts.push_back(region.first);
        }
    }
    for (const auto& name : stick.inner)
        if (uses[name] == 0)
            throw StickError(stick.where, "inner net " + name + " is used nowhere");
}

// Neighbouring columns whose gates carry one net share one poly contact: their poly is
// joined by a bar at the contact row, as the fingers of one device would be.
std::vector<Gate> collect_gates(const Stick& stick, const CellLayout& cell, const ColumnPlaces& places) {
    std::vector<Gate> gates;
    for (std::size_t c = 0; c < stick.columns.size(); ++c) {
        const auto& column = stick.columns[c];
        auto make = [&](const Device& device, bool n, bool p) {
            Leg leg;
            leg.column = int(c);
            leg.has_n = n;
            leg.has_p = p;
            leg.axis = places.axis(int(c));
            leg.length = device.length;
            leg.low = n ? kNDiffBottom - kPolyEndcap : kPDiffTop - device.width - kPolyEndcap;
            leg.high = p ? kPDiffTop + kPolyEndcap : kNDiffBottom + device.width + kPolyEndcap;
            for (auto& gate : gates)
                if (gate.net == device.gate && gate.legs.back().column == int(c) - 1) {
                    gate.legs.push_back(leg);
                    return;
                }
            Gate gate;
            gate.net = device.gate;
            gate.legs.push_back(leg);
            gate.where = device.where;
            for (const auto& port : cell.ports)
                gate.port = gate.port || (port.name == gate.net && cell.needs_pin[port.net]);
            gates.push_back(gate);
        };
        if (column.n && column.p && column.n->gate == column.p->gate) {
            if (column.n->length != column.p->length)
                throw StickError(column.where, "shared gate of column " + column.name + " has two lengths");
            make(*column.n, true, true);
            continue;
        }
        if (column.n)
            make(*column.n, true, false);
        if (column.p)
            make(*column.p, false, true);
    }
    return gates;
}

// reaches node to node, and poly.7 beyond each gate edge
Rect device_rect(const ColumnPlaces& places, const PlacedDevice& placed) {
    const int a = places.axis(placed.column);
    const int half = placed.device->length / 2;
    const int x0 = std::min(places.left[placed.column], a - half - kDiffBeyondGate);
    const int x1 = std::max(places.right[placed.column], a - half + placed.device->length + kDiffBeyondGate);
    const int w = placed.device->width;
    if (placed.side == Side::n)
        return Rect{x0, kNDiffBottom, x1, kNDiffBottom + w};
    return Rect{x0, kPDiffTop - w, x1, kPDiffTop};
}

struct Piece {
    Rect rect;
    Side side;
    int segment;
};

// one segment is one diffusion island; separate islands keep difftap.3
void check_diffusion_spacing(const Stick& stick, const std::vector<Piece>& pieces) {
    for (std::size_t a = 0; a < pieces.size(); ++a)
        for (std::size_t b = a + 1; b < pieces.size(); ++b) {
            const auto& pa = pieces[a];
            const auto& pb = pieces[b];
            if (pa.side != pb.side || pa.segment == pb.segment)
                continue;
            if (within(pa.rect, pb.rect, kDiffSpacing))
                throw StickError(stick.where, std::string("two segments of the ") + side_name(pa.side) +
                                                  " strip are closer than 0.27 um; leave a column between them");
        }
}

// devices, then each region with its contacts, li1 pads and terminals
ContactObstacles draw_diffusion(const Stick& stick, const ColumnPlaces& places, const Strips& strips,
                                CellLayout& cell) {
    auto add = [&](Layer layer, const Rect& rect, int net) { cell.shapes.push_back(Shape{layer, rect, net}); };
    ContactObstacles obstacles;
    std::vector<Piece> pieces;

    for (const auto& placed : strips.devices) {
        const Rect rect = device_rect(places, placed);
        add(placed.side == Side::n ? Layer::ndiff : Layer::pdiff, rect, -1);
        const int a = places.axis(placed.column);
        const int half = placed.device->length / 2;
        const Rect channel{a - half, rect.y0, a - half + placed.device->length, rect.y1};
        add(placed.side == Side::n ? Layer::nmos : Layer::pmoshvt, channel, -1);
    }

    for (const auto& region : strips.regions) {
        const int id = cell.net_id(region.net);
        const bool n = region.side == Side::n;
        const int y0 = n ? kNDiffBottom : kPDiffTop - region.width;
        const int y1 = n ? kNDiffBottom + region.width : kPDiffTop;
        Rect body{places.slot_x(region.first) - (region.segment_start ? kEndReach : 0), y0,
                  places.slot_x(region.last) + (region.segment_end ? kEndReach : 0), y1};
        std::vector<Rect> rects;
        if (!body.empty())
            rects.push_back(body);

        const int cy = n ? kNContactY : kPContactY;
        const int enclose_y = kLicon / 2 + kDiffEncloseLicon;
        for (int slot : region.contacts) {
            const int x = places.slot_x(slot);
            rects.push_back(Rect{x - kEndReach, cy - enclose_y, x + kEndReach, cy + enclose_y});
            const Rect cut = Rect::centred(x, cy, kLicon, kLicon);
            add(n ? Layer::ndiffc : Layer::pdiffc, cut, id);
            obstacles.licons.push_back(Owned{cut, id});

            // li1 pad spans the two router rows over the contact
            const int low_row = (cy - kRoutePitchY / 2) / kRoutePitchY;
            Rect pad{x - kLiWidth / 2, low_row * kRoutePitchY - kLiWidth / 2, x + kLiWidth / 2,
                     (low_row + 1) * kRoutePitchY + kLiWidth / 2};
            add(Layer::locali, pad, id);
            obstacles.li_pads.push_back(Owned{pad, id});
            Terminal terminal;
            terminal.what = std::string(side_name(region.side)) + " diffusion contact of " + region.net;
            terminal.nodes.push_back(GridNode{x / kRoutePitchX, low_row});
            terminal.nodes.push_back(GridNode{x / kRoutePitchX, low_row + 1});
            cell.terminals[id].push_back(terminal);
        }
        for (const auto& rect : rects) {
            add(n ? Layer::ndiff : Layer::pdiff, rect, -1);
            (n ? obstacles.ndiff : obstacles.pdiff).push_back(Owned{rect, id});
            pieces.push_back(Piece{rect, region.side, region.segment});
        }
    }

    for (const auto& placed : strips.devices) {
        const Rect rect = device_rect(places, placed);
        (placed.side == Side::n ? obstacles.ndiff : obstacles.pdiff).push_back(Owned{rect, -1});
        int segment = 0;
        for (const auto& region : strips.regions)
            if (region.side == placed.side && region.first <= 2 * placed.column + 1 && 2 * placed.column <= region.last)
                segment = region.segment;
        pieces.push_back(Piece{rect, placed.side, segment});
    }
    check_diffusion_spacing(stick, pieces);
    return obstacles;
}

}  // namespace

CellLayout place(const Stick& stick) {
    const std::set<std::string> nets = check_nets(stick);
    CellLayout cell = start_cell(stick);
    const std::vector<int> spans = size_columns(stick, nets);
    Strips strips = read_strips(stick, nets);

    const ColumnPlaces places = place_columns(spans, strips);
    cell.width = places.width;
    cell.height = kCellHeight;
    choose_diffusion_contacts(stick, cell, places, strips.regions);

    const std::vector<Gate> gates = collect_gates(stick, cell, places);
    const ContactObstacles obstacles = draw_diffusion(stick, places, strips, cell);
    place_poly_contacts(stick, gates, obstacles, cell);
    draw_template(cell);
    label_probes(stick, cell);
    return cell;
}

}  // namespace windo
