#include "place.hpp"

#include <algorithm>
#include <map>
#include <set>
#include <sstream>

#include "rules.hpp"

namespace windo {

using namespace rules;

int CellLayout::columns_x() const { return width / kRoutePitchX - 1; }
int CellLayout::rows_y() const { return height / kRoutePitchY - 1; }

namespace {

const char* side_name(Side side) { return side == Side::n ? "n" : "p"; }

struct Region {
    Side side = Side::n;
    std::string net;
    int first = 0;      // boundary index of its first node
    int last = 0;
    int width = 0;
    bool segment_start = false;
    bool segment_end = false;
    int segment = 0;
    std::vector<int> contacts;   // boundary indices that get a licon
    Where where;
};

struct PlacedDevice {
    Side side;
    int column;
    const Device* device;
};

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

struct Contact {
    int x = 0;
    int y = 0;
};

struct Tagged {
    Rect rect;
    int owner;   // gate index, or net id for diffusion and li
};

std::vector<std::string> split_words(const std::string& text) {
    std::istringstream stream(text);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

class Placer {
public:
    explicit Placer(const Stick& stick) : stick_(stick) {}

    CellLayout run() {
        check_names();
        number_nets();
        size_columns();
        for (const auto& strip : stick_.strips)
            read_strip(strip);
        check_every_device_placed();
        place_columns();
        choose_diffusion_contacts();
        collect_gates();
        draw_diffusion();
        draw_fixed_poly();
        place_poly_contacts();
        draw_template();
        add_probe_labels();
        return std::move(out_);
    }

private:
    const Stick& stick_;
    CellLayout out_;
    std::set<std::string> known_;
    std::vector<int> left_, right_;      // node x on each side of a column
    std::vector<int> gap_after_;         // room added after a column
    struct WidthStep {
        int left_column;
        const Device* left;
        const Device* right;
        int room(const Placer& placer) const {
            return (placer.axis(left_column + 1) - right->length / 2) - (placer.axis(left_column) - left->length / 2 + left->length);
        }
    };
    std::vector<WidthStep> width_steps_;
    std::vector<std::pair<int, int>> breaks_;   // last column of a segment, first column of the next
    std::vector<int> span_;
    std::vector<Region> regions_;
    std::vector<PlacedDevice> devices_;
    std::vector<Gate> gates_;
    std::vector<Tagged> ndiff_, pdiff_, licons_, li_pads_;
    std::vector<Tagged> poly_fixed_;     // device strips, owner = gate
    std::vector<std::vector<Rect>> island_;   // chosen contact poly per gate
    std::vector<Contact> chosen_;
    long steps_ = 0;
    std::size_t deepest_ = 0;
    int segment_count_ = 0;
    int last_column_ = -1;
    struct Piece {
        Rect rect;
        Side side;
        int segment;
        std::string net;
    };
    std::vector<Piece> pieces_;

    int net(const std::string& name) const { return out_.net_id(name); }

    void check_names() {
        if (stick_.columns.empty())
            throw StickError(stick_.where, "the stick has no columns");
        std::set<std::string> seen;
        auto add = [&](const std::string& name, const Where& where) {
            if (!seen.insert(name).second)
                throw StickError(where, "net " + name + " is named twice");
        };
        for (const auto& name : stick_.inputs)
            add(name, stick_.where);
        for (const auto& name : stick_.outputs)
            add(name, stick_.where);
        for (const auto& name : stick_.inner)
            add(name, stick_.where);
        for (const char* rail : {"VGND", "VPWR", "VNB", "VPB"})
            if (seen.count(rail))
                throw StickError(stick_.where, std::string(rail) + " is a supply and is not listed");
        known_ = seen;
        known_.insert("VGND");
        known_.insert("VPWR");
        if (stick_.strips.empty())
            throw StickError(stick_.where, "the stick has no strips");
    }

    void number_nets() {
        int index = 1;
        auto port = [&](const std::string& name, const std::string& klass, const std::string& use) {
            out_.nets.push_back(name);
            out_.ports.push_back(Port{name, int(out_.nets.size()) - 1, index++, klass, use});
        };
        for (const auto& name : stick_.inputs)
            port(name, "input", "signal");
        port("VGND", "bidirectional", "ground");
        port("VNB", "bidirectional", "ground");
        port("VPB", "bidirectional", "power");
        port("VPWR", "bidirectional", "power");
        for (const auto& name : stick_.outputs)
            port(name, "output", "signal");
        for (const auto& name : stick_.inner)
            out_.nets.push_back(name);
        out_.cell = stick_.cell;
        out_.source = stick_.where.file;
        out_.terminals.assign(out_.nets.size(), {});
        out_.needs_pin.assign(out_.nets.size(), false);
        for (const auto& name : stick_.inputs)
            out_.needs_pin[net(name)] = true;
        for (const auto& name : stick_.outputs)
            out_.needs_pin[net(name)] = true;
        out_.probes = stick_.probes;
    }

    void size_columns() {
        for (const auto& column : stick_.columns) {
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
                if (!known_.count(device->gate))
                    throw StickError(device->where, "unknown net " + device->gate + " on the gate of " + device->name);
                length = std::max(length, device->length);
            }
            // a column with no device is a spare: no poly, so a free track for li1 across the middle
            int span = 1;
            while (kSiteWidth * span - kLicon - 2 * kLiconToGate < length)
                ++span;
            span_.push_back(span);
        }
        gap_after_.assign(stick_.columns.size(), 0);
    }

    void set_positions() {
        left_.assign(stick_.columns.size(), 0);
        right_.assign(stick_.columns.size(), 0);
        int x = kEdgeNode;
        for (std::size_t c = 0; c < stick_.columns.size(); ++c) {
            left_[c] = x;
            right_[c] = x + kSiteWidth * span_[c];
            x = right_[c] + gap_after_[c];
        }
        out_.width = x + kEdgeNode;
        out_.height = kCellHeight;
    }

    // Columns move apart by whole sites where two devices of different width share a node
    // (poly.7 against poly.4) or where one diffusion segment ends near the start of the next.
    void place_columns() {
        const int end_reach = kLicon / 2 + kDiffEncloseLiconOneWay;
        for (int round = 0; round < 64; ++round) {
            set_positions();
            bool moved = false;
            for (const auto& step : width_steps_)
                if (step.room(*this) < kDiffBeyondGate + kPolyToDiff) {
                    gap_after_[step.left_column] += kSiteWidth;
                    moved = true;
                }
            for (const auto& gap : breaks_) {
                const int distance = left_[gap.second] - right_[gap.first];
                if (distance < 2 * end_reach + kDiffSpacing) {
                    gap_after_[gap.second - 1] += kSiteWidth;
                    moved = true;
                }
            }
            if (!moved)
                break;
        }
        set_positions();
    }

    int axis(int column) const { return (left_[column] + right_[column]) / 2; }
    int slot_x(int slot) const { return slot % 2 == 0 ? left_[slot / 2] : right_[slot / 2]; }

    int find_device(const std::string& name, Side side, const Where& where, int& column) const {
        for (std::size_t c = 0; c < stick_.columns.size(); ++c) {
            const auto& col = stick_.columns[c];
            for (Side s : {Side::n, Side::p}) {
                const auto& device = s == Side::n ? col.n : col.p;
                if (device && device->name == name) {
                    if (s != side)
                        throw StickError(where, "device " + name + " is an " + (s == Side::n ? "nmos" : "pmos") +
                                                    " but stands in the " + side_name(side) + " strip");
                    column = int(c);
                    return 0;
                }
            }
        }
        throw StickError(where, "the " + std::string(side_name(side)) + " strip names a missing device " + name);
    }

    void read_strip(const Strip& strip) {
        const auto words = split_words(strip.order);
        if (words.empty())
            throw StickError(strip.where, std::string("the ") + side_name(strip.side) + " strip is empty");

        std::vector<std::vector<std::string>> segments(1);
        for (const auto& word : words) {
            if (word == "|")
                segments.emplace_back();
            else
                segments.back().push_back(word);
        }

        int previous_column = -1;
        last_column_ = -1;
        for (const auto& segment : segments) {
            ++segment_count_;
            if (segment.empty())
                throw StickError(strip.where, std::string("the ") + side_name(strip.side) + " strip has an empty segment");
            std::vector<std::string> nets;
            std::vector<int> columns;
            for (std::size_t k = 0; k < segment.size(); ++k) {
                const auto& word = segment[k];
                const bool is_device = word.size() > 2 && word.front() == '[' && word.back() == ']';
                if ((k % 2 == 1) != is_device) {
                    if (is_device)
                        throw StickError(strip.where, "device " + word + " has no net on its left");
                    throw StickError(strip.where, "nets " + segment[k - 1] + " and " + word + " have no device between them");
                }
                if (is_device) {
                    const std::string name = word.substr(1, word.size() - 2);
                    int column = -1;
                    find_device(name, strip.side, strip.where, column);
                    for (const auto& placed : devices_)
                        if (placed.device->name == name)
                            throw StickError(strip.where, "device " + name + " stands twice in the strips");
                    if (column <= previous_column)
                        throw StickError(strip.where, "device " + name + " stands out of column order");
                    previous_column = column;
                    columns.push_back(column);
                    const auto& col = stick_.columns[column];
                    devices_.push_back(PlacedDevice{strip.side, column, strip.side == Side::n ? &*col.n : &*col.p});
                } else {
                    if (!known_.count(word))
                        throw StickError(strip.where, "unknown net " + word + " in the " + side_name(strip.side) + " strip");
                    nets.push_back(word);
                }
            }
            if (columns.empty())
                throw StickError(strip.where, "segment starting at " + nets.front() + " has no device");
            if (segment.size() % 2 == 0)
                throw StickError(strip.where, "segment ending at " + segment.back() + " must end with a net");

            const int first_device = int(devices_.size() - columns.size());
            for (std::size_t m = 1; m < columns.size(); ++m) {
                const Device* left = devices_[first_device + m - 1].device;
                const Device* right = devices_[first_device + m].device;
                if (left->width != right->width && columns[m] == columns[m - 1] + 1)
                    width_steps_.push_back(WidthStep{columns[m - 1], left, right});
            }
            if (last_column_ >= 0)
                breaks_.push_back({last_column_, columns.front()});
            last_column_ = columns.back();
            for (std::size_t m = 0; m < nets.size(); ++m) {
                Region region;
                region.side = strip.side;
                region.net = nets[m];
                region.where = strip.where;
                region.first = m == 0 ? 2 * columns[0] : 2 * columns[m - 1] + 1;
                region.last = m == nets.size() - 1 ? 2 * columns.back() + 1 : 2 * columns[m];
                region.segment_start = m == 0;
                region.segment_end = m == nets.size() - 1;
                region.segment = segment_count_;
                int width = 0;
                if (m > 0)
                    width = std::max(width, devices_[first_device + m - 1].device->width);
                if (m < columns.size())
                    width = std::max(width, devices_[first_device + m].device->width);
                region.width = width;
                regions_.push_back(region);
            }
        }
    }

    void check_every_device_placed() {
        for (const auto& column : stick_.columns)
            for (const auto* device : {column.n ? &*column.n : nullptr, column.p ? &*column.p : nullptr}) {
                if (!device)
                    continue;
                bool found = false;
                for (const auto& placed : devices_)
                    found = found || placed.device == device;
                if (!found)
                    throw StickError(device->where, "device " + device->name + " stands in no strip");
            }
    }

    void choose_diffusion_contacts() {
        std::map<std::string, int> uses;
        for (const auto& region : regions_)
            ++uses[region.net];
        for (const auto& column : stick_.columns) {
            std::set<std::string> gate_nets;
            if (column.n)
                gate_nets.insert(column.n->gate);
            if (column.p)
                gate_nets.insert(column.p->gate);
            for (const auto& name : gate_nets)
                ++uses[name];
        }
        for (const auto& port : out_.ports)
            uses[port.name] += 1;
        for (const auto& probe : stick_.probes)
            uses[probe] += 1;

        for (auto& region : regions_) {
            const bool rail = region.net == "VGND" || region.net == "VPWR";
            if (uses[region.net] < 2) {
                if (region.segment_start || region.segment_end)
                    throw StickError(region.where, "net " + region.net + " ends a segment and joins nothing");
                continue;
            }
            if (rail) {
                for (int slot = region.first; slot <= region.last; ++slot)
                    if (region.contacts.empty() || slot_x(slot) >= slot_x(region.contacts.back()) + kSiteWidth)
                        region.contacts.push_back(slot);
            } else {
                region.contacts.push_back(region.first);
            }
        }
        for (const auto& name : stick_.inner)
            if (uses[name] == 0)
                throw StickError(stick_.where, "inner net " + name + " is used nowhere");
    }

    // Neighbouring columns whose gates carry one net share one poly contact: their poly is
    // joined by a bar at the contact row, as the fingers of one device would be.
    void collect_gates() {
        for (std::size_t c = 0; c < stick_.columns.size(); ++c) {
            const auto& column = stick_.columns[c];
            auto make = [&](const Device& device, bool n, bool p) {
                Leg leg;
                leg.column = int(c);
                leg.has_n = n;
                leg.has_p = p;
                leg.axis = axis(int(c));
                leg.length = device.length;
                leg.low = n ? kNDiffBottom - kPolyEndcap : kPDiffTop - device.width - kPolyEndcap;
                leg.high = p ? kPDiffTop + kPolyEndcap : kNDiffBottom + device.width + kPolyEndcap;
                for (auto& gate : gates_)
                    if (gate.net == device.gate && gate.legs.back().column == int(c) - 1) {
                        gate.legs.push_back(leg);
                        return;
                    }
                Gate gate;
                gate.net = device.gate;
                gate.legs.push_back(leg);
                gate.where = device.where;
                for (const auto& port : out_.ports)
                    gate.port = gate.port || (port.name == gate.net && out_.needs_pin[port.net]);
                gates_.push_back(gate);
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
    }

    // reaches node to node, and poly.7 beyond each gate edge
    Rect device_rect(const PlacedDevice& placed) const {
        const int a = axis(placed.column);
        const int half = placed.device->length / 2;
        const int x0 = std::min(left_[placed.column], a - half - kDiffBeyondGate);
        const int x1 = std::max(right_[placed.column], a - half + placed.device->length + kDiffBeyondGate);
        const int w = placed.device->width;
        if (placed.side == Side::n)
            return Rect{x0, kNDiffBottom, x1, kNDiffBottom + w};
        return Rect{x0, kPDiffTop - w, x1, kPDiffTop};
    }

    void add_shape(Layer layer, const Rect& rect, int net_id) {
        out_.shapes.push_back(Shape{layer, rect, net_id});
    }

    void draw_diffusion() {
        for (const auto& placed : devices_) {
            const Rect rect = device_rect(placed);
            const Layer diff = placed.side == Side::n ? Layer::ndiff : Layer::pdiff;
            add_shape(diff, rect, -1);
            const int a = axis(placed.column);
            const int half = placed.device->length / 2;
            const Rect channel{a - half, rect.y0, a - half + placed.device->length, rect.y1};
            add_shape(placed.side == Side::n ? Layer::nmos : Layer::pmoshvt, channel, -1);
        }
        for (auto& region : regions_) {
            const int id = net(region.net);
            const Layer diff = region.side == Side::n ? Layer::ndiff : Layer::pdiff;
            const int y0 = region.side == Side::n ? kNDiffBottom : kPDiffTop - region.width;
            const int y1 = region.side == Side::n ? kNDiffBottom + region.width : kPDiffTop;
            const int end_reach = kLicon / 2 + kDiffEncloseLiconOneWay;
            Rect body{slot_x(region.first) - (region.segment_start ? end_reach : 0), y0,
                      slot_x(region.last) + (region.segment_end ? end_reach : 0), y1};
            std::vector<Rect> pieces;
            if (!body.empty())
                pieces.push_back(body);
            const int cy = region.side == Side::n ? kNContactY : kPContactY;
            const int enclose_x = kLicon / 2 + kDiffEncloseLiconOneWay;
            const int enclose_y = kLicon / 2 + kDiffEncloseLicon;
            for (int b : region.contacts) {
                const int x = slot_x(b);
                pieces.push_back(Rect{x - enclose_x, cy - enclose_y, x + enclose_x, cy + enclose_y});
                const Rect cut = Rect::centred(x, cy, kLicon, kLicon);
                add_shape(region.side == Side::n ? Layer::ndiffc : Layer::pdiffc, cut, id);
                licons_.push_back(Tagged{cut, id});
                // li1 pad spans the two router rows over the contact
                const int low_row = (cy - kRoutePitchY / 2) / kRoutePitchY;
                Rect pad{x - kLiWidth / 2, low_row * kRoutePitchY - kLiWidth / 2, x + kLiWidth / 2,
                         (low_row + 1) * kRoutePitchY + kLiWidth / 2};
                add_shape(Layer::locali, pad, id);
                li_pads_.push_back(Tagged{pad, id});
                Terminal terminal;
                terminal.what = std::string(side_name(region.side)) + " diffusion contact of " + region.net;
                terminal.nodes.push_back(GridNode{x / kRoutePitchX, low_row});
                terminal.nodes.push_back(GridNode{x / kRoutePitchX, low_row + 1});
                out_.terminals[id].push_back(terminal);
            }
            for (const auto& piece : pieces) {
                add_shape(diff, piece, -1);
                (region.side == Side::n ? ndiff_ : pdiff_).push_back(Tagged{piece, id});
                pieces_.push_back(Piece{piece, region.side, region.segment, region.net});
            }
        }
        for (const auto& placed : devices_) {
            const Rect rect = device_rect(placed);
            (placed.side == Side::n ? ndiff_ : pdiff_).push_back(Tagged{rect, -1});
            int segment = 0;
            for (const auto& region : regions_)
                if (region.side == placed.side && region.first <= 2 * placed.column + 1 && 2 * placed.column <= region.last)
                    segment = region.segment;
            pieces_.push_back(Piece{rect, placed.side, segment, ""});
        }
        check_diffusion_spacing();
    }

    void check_diffusion_spacing() {
        // one segment is one diffusion island; separate islands keep difftap.3
        for (std::size_t a = 0; a < pieces_.size(); ++a)
            for (std::size_t b = a + 1; b < pieces_.size(); ++b) {
                const auto& pa = pieces_[a];
                const auto& pb = pieces_[b];
                if (pa.side != pb.side || pa.segment == pb.segment)
                    continue;
                if (within(pa.rect, pb.rect, kDiffSpacing))
                    throw StickError(stick_.where, std::string("two segments of the ") + side_name(pa.side) +
                                                       " strip are closer than 0.27 um; leave a column between them");
            }
    }

    static Rect strip_rect(const Leg& leg, int low, int high) {
        const int half = leg.length / 2;
        return Rect{leg.axis - half, low, leg.axis - half + leg.length, high};
    }

    void draw_fixed_poly() {
        island_.assign(gates_.size(), {});
        chosen_.assign(gates_.size(), Contact{});
        for (std::size_t g = 0; g < gates_.size(); ++g)
            for (const auto& leg : gates_[g].legs)
                poly_fixed_.push_back(Tagged{strip_rect(leg, leg.low, leg.high), int(g)});
    }

    std::vector<Contact> candidates(const Gate& gate) const {
        bool has_n = false, has_p = false;
        for (const auto& leg : gate.legs) {
            has_n = has_n || leg.has_n;
            has_p = has_p || leg.has_p;
        }
        std::vector<int> rows;
        if (has_n && has_p)
            rows = {1190, 1020, 1360, 1530, 850, 1700, 1870};
        else if (has_n)
            rows = {1190, 1020, 1530, 1360, 1700, 850, 1870};
        else
            rows = {1530, 1360, 1190, 1020, 1700, 850, 1870};
        std::vector<Contact> list;
        for (int offset : {0, -kRoutePitchX, kRoutePitchX})
            for (const auto& leg : gate.legs)
                for (int row : rows) {
                    const Contact contact{leg.axis + offset, row};
                    bool seen = false;
                    for (const auto& other : list)
                        seen = seen || (other.x == contact.x && other.y == contact.y);
                    if (!seen)
                        list.push_back(contact);
                }
        if (gate.port) {
            auto on_track = [](const Contact& c) {
                return (c.x - kTrackOffsetX) % kTrackPitchX == 0 && (c.y - kTrackOffsetY) % kTrackPitchY == 0;
            };
            std::stable_partition(list.begin(), list.end(), on_track);
        }
        return list;
    }

    // pad, then one strip per leg, then the bar that joins the legs and the pad
    std::vector<Rect> island(const Gate& gate, const Contact& contact) const {
        const int pad_w = kLicon + 2 * kPolyEncloseLiconOneWay;
        const int pad_h = kLicon + 2 * kPolyEncloseLicon;
        const Rect pad = Rect::centred(contact.x, contact.y, pad_w, pad_h);
        std::vector<Rect> rects;
        rects.push_back(pad);
        int x0 = contact.x, x1 = contact.x;
        for (const auto& leg : gate.legs) {
            rects.push_back(strip_rect(leg, std::min(leg.low, pad.y0), std::max(leg.high, pad.y1)));
            x0 = std::min(x0, leg.axis);
            x1 = std::max(x1, leg.axis);
        }
        if (x1 > x0)
            rects.push_back(Rect{x0, pad.y0, x1, pad.y1});
        return rects;
    }

    // the part of the gate poly that is no transistor and must keep clear of diffusion
    std::vector<Rect> bare_poly(const Gate& gate, const Contact& contact) const {
        const auto rects = island(gate, contact);
        std::vector<Rect> bare{rects[0]};
        if (rects.size() > gate.legs.size() + 1)
            bare.push_back(rects.back());
        for (std::size_t k = 0; k < gate.legs.size(); ++k) {
            const Leg& leg = gate.legs[k];
            const Rect strip = rects[k + 1];
            if (leg.has_n && !leg.has_p && strip.y1 > leg.high)
                bare.push_back(Rect{strip.x0, leg.high, strip.x1, strip.y1});
            if (leg.has_p && !leg.has_n && strip.y0 < leg.low)
                bare.push_back(Rect{strip.x0, strip.y0, strip.x1, leg.low});
        }
        return bare;
    }

    // li1 over a gate contact runs along the row, so the li1 rows above and below stay free
    static Rect gate_li(const Contact& contact) {
        return Rect::centred(contact.x, contact.y, kLicon + 2 * kLiEncloseLiconOneWay, kLiWidth);
    }

    bool fits(std::size_t g, const Contact& contact) const {
        const Gate& gate = gates_[g];
        const int id = net(gate.net);
        const auto rects = island(gate, contact);
        const Rect cut = Rect::centred(contact.x, contact.y, kLicon, kLicon);
        const Rect li = gate_li(contact);

        for (const auto& rect : rects)
            if (rect.x0 < kPolySpacing / 2 || rect.x1 > out_.width - kPolySpacing / 2)
                return false;

        // poly to every other gate
        for (const auto& rect : rects) {
            for (const auto& other : poly_fixed_)
                if (other.owner != int(g) && within(rect, other.rect, kPolySpacing))
                    return false;
            for (std::size_t h = 0; h < gates_.size(); ++h)
                if (h != g)
                    for (const auto& other : island_[h])
                        if (within(rect, other, kPolySpacing))
                            return false;
        }

        // the contact keeps off diffusion, and bare poly keeps its distance
        for (const auto& d : ndiff_)
            if (within(cut, d.rect, kPolyLiconToDiff))
                return false;
        for (const auto& d : pdiff_)
            if (within(cut, d.rect, kPolyLiconToPDiff))
                return false;
        for (const auto& bare : bare_poly(gate, contact)) {
            for (const auto& d : ndiff_)
                if (within(bare, d.rect, kPolyToDiff))
                    return false;
            for (const auto& d : pdiff_)
                if (within(bare, d.rect, kPolyToDiff))
                    return false;
        }

        for (const auto& other : licons_)
            if (within(cut, other.rect, kLiconSpacing))
                return false;
        for (std::size_t h = 0; h < gates_.size(); ++h)
            if (h != g && !island_[h].empty() && within(cut, Rect::centred(chosen_[h].x, chosen_[h].y, kLicon, kLicon), kLiconSpacing))
                return false;

        for (const auto& other : li_pads_)
            if (other.owner != id && within(li, other.rect, kLiSpacing))
                return false;
        for (std::size_t h = 0; h < gates_.size(); ++h)
            if (h != g && !island_[h].empty() && net(gates_[h].net) != id &&
                within(li, gate_li(chosen_[h]), kLiSpacing))
                return false;
        return true;
    }

    bool search(std::size_t g) {
        if (g == gates_.size())
            return true;
        deepest_ = std::max(deepest_, g);
        for (const auto& contact : candidates(gates_[g])) {
            if (++steps_ > kPlacementSteps)
                return false;
            if (!fits(g, contact))
                continue;
            island_[g] = island(gates_[g], contact);
            chosen_[g] = contact;
            if (search(g + 1))
                return true;
            island_[g].clear();
        }
        return false;
    }

    void place_poly_contacts() {
        if (!search(0)) {
            // name the gate the search never got past, to guide the stick's author
            const std::size_t g = deepest_;
            const std::string why = steps_ > kPlacementSteps ? " within the step limit" : "";
            throw StickError(gates_[g].where, "no room for the poly contact of gate " + gates_[g].net + " in column " +
                                                  stick_.columns[gates_[g].legs.front().column].name + why);
        }
        for (std::size_t g = 0; g < gates_.size(); ++g) {
            const Gate& gate = gates_[g];
            const int id = net(gate.net);
            for (const auto& rect : island_[g])
                add_shape(Layer::poly, rect, -1);
            const Contact& contact = chosen_[g];
            add_shape(Layer::polycont, Rect::centred(contact.x, contact.y, kLicon, kLicon), id);
            const Rect li = gate_li(contact);
            add_shape(Layer::locali, li, id);
            Terminal terminal;
            terminal.what = "gate contact of " + gate.net + " in column " + stick_.columns[gate.legs.front().column].name;
            terminal.nodes.push_back(GridNode{contact.x / kRoutePitchX, contact.y / kRoutePitchY});
            out_.terminals[id].push_back(terminal);
            std::ostringstream note;
            note << "gate " << gate.net << " column " << stick_.columns[gate.legs.front().column].name << " contact at "
                 << contact.x << " " << contact.y;
            out_.notes.push_back(note.str());
        }
    }

    void draw_template() {
        const int w = out_.width;
        const int h = out_.height;
        add_shape(Layer::nwell, Rect{-kNwellOverhang, kNwellBottom, w + kNwellOverhang, kNwellTop}, net("VPB"));
        add_shape(Layer::pwell, Rect{kPwellInset, kPwellBottom, w - kPwellInset, kPwellTop}, net("VNB"));
        for (const auto& [name, y] : {std::pair<std::string, int>{"VGND", 0}, {"VPWR", h}}) {
            const int id = net(name);
            add_shape(Layer::locali, Rect{0, y - kRailWidthLi / 2, w, y + kRailWidthLi / 2}, id);
            add_shape(Layer::metal1, Rect{0, y - kRailWidthMet1 / 2, w, y + kRailWidthMet1 / 2}, id);
            for (int x = kTrackOffsetX; x + kMcon / 2 <= w - kTrackOffsetX + kMcon / 2; x += kTrackPitchX)
                add_shape(Layer::viali, Rect::centred(x, y, kMcon, kMcon), id);
            Terminal rail;
            rail.what = name + " rail";
            const int row = y == 0 ? 1 : h / kRoutePitchY - 1;
            for (int i = 1; i <= out_.columns_x(); ++i)
                rail.nodes.push_back(GridNode{i, row});
            out_.terminals[id].push_back(rail);

            Label small;
            small.layer = Layer::metal1;
            small.rect = Rect::centred(kTrackOffsetX, y, kMcon, kMcon);
            small.text = name;
            for (const auto& port : out_.ports)
                if (port.name == name) {
                    small.port_index = port.index;
                    small.port_class = port.klass;
                    small.port_use = port.use;
                }
            small.abutment = true;
            out_.labels.push_back(small);
        }
        for (const auto& [name, layer, y] : {std::tuple<std::string, Layer, int>{"VPB", Layer::nwell, h},
                                             {"VNB", Layer::pwell, 360}}) {
            Label label;
            label.layer = layer;
            label.rect = Rect::centred(kTrackOffsetX, y == h ? h : y, kMcon, kMcon);
            if (name == "VNB")
                label.rect = Rect{kTrackOffsetX - kMcon / 2, kPwellBottom + 20, kTrackOffsetX + kMcon / 2, kPwellBottom + 20 + kMcon};
            label.text = name;
            for (const auto& port : out_.ports)
                if (port.name == name) {
                    label.port_index = port.index;
                    label.port_class = port.klass;
                    label.port_use = port.use;
                }
            out_.labels.push_back(label);
        }
    }

    void add_probe_labels() {
        for (const auto& probe : stick_.probes) {
            const int id = net(probe);
            if (out_.terminals[id].empty())
                throw StickError(stick_.where, "probe " + probe + " has no contact to label");
            const GridNode node = out_.terminals[id].front().nodes.front();
            Label label;
            label.layer = Layer::locali;
            label.rect = Rect::centred(node.i * kRoutePitchX, node.j * kRoutePitchY, kLiWidth, kLiWidth);
            label.text = probe;
            out_.labels.push_back(label);
        }
    }
};

}  // namespace

CellLayout place(const Stick& stick) { return Placer(stick).run(); }

}  // namespace windo
