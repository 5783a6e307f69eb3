#include "poly_contacts.hpp"

#include <algorithm>
#include <sstream>

#include "rules.hpp"

namespace windo {

using namespace rules;

namespace {

struct Contact {
    int x = 0;
    int y = 0;
};

struct LegPoly {
    Rect rect;
    std::size_t gate;
};

Rect strip_rect(const Leg& leg, int low, int high) {
    const int half = leg.length / 2;
    return Rect{leg.axis - half, low, leg.axis - half + leg.length, high};
}

// pad, then one strip per leg, then the bar that joins the legs and the pad
std::vector<Rect> island(const Gate& gate, const Contact& contact) {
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
std::vector<Rect> bare_poly(const Gate& gate, const Contact& contact) {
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
Rect gate_li(const Contact& contact) {
    return Rect::centred(contact.x, contact.y, kLicon + 2 * kLiEncloseLiconOneWay, kLiWidth);
}

Rect contact_cut(const Contact& contact) { return Rect::centred(contact.x, contact.y, kLicon, kLicon); }

bool crowds(const Rect& rect, const std::vector<Owned>& others, int spacing) {
    for (const auto& other : others)
        if (within(rect, other.rect, spacing))
            return true;
    return false;
}

// on each leg's axis, then a half track either side; a port's places on the track grid first
std::vector<Contact> candidates(const Gate& gate) {
    bool has_n = false, has_p = false;
    for (const auto& leg : gate.legs) {
        has_n = has_n || leg.has_n;
        has_p = has_p || leg.has_p;
    }
    const auto& rows = has_n && has_p ? kContactRowsNP : has_n ? kContactRowsN : kContactRowsP;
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
    if (gate.port)
        std::stable_partition(list.begin(), list.end(), [](const Contact& c) { return on_track(c.x, c.y); });
    return list;
}

class ContactSearch {
public:
    ContactSearch(const std::vector<Gate>& gates, const ContactObstacles& obstacles, const CellLayout& cell)
        : gates_(gates), obstacles_(obstacles), cell_(cell), island_(gates.size()), chosen_(gates.size()) {
        for (std::size_t g = 0; g < gates_.size(); ++g)
            for (const auto& leg : gates_[g].legs)
                legs_.push_back(LegPoly{strip_rect(leg, leg.low, leg.high), g});
    }

    bool run() { return search(0); }
    bool out_of_steps() const { return steps_ > kPlacementSteps; }
    std::size_t deepest() const { return deepest_; }
    const std::vector<Rect>& island_of(std::size_t g) const { return island_[g]; }
    const Contact& contact_of(std::size_t g) const { return chosen_[g]; }

private:
    const std::vector<Gate>& gates_;
    const ContactObstacles& obstacles_;
    const CellLayout& cell_;
    std::vector<LegPoly> legs_;               // device poly
    std::vector<std::vector<Rect>> island_;   // chosen contact poly per gate, empty while open
    std::vector<Contact> chosen_;
    long steps_ = 0;
    std::size_t deepest_ = 0;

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

    bool fits(std::size_t g, const Contact& contact) const {
        const Gate& gate = gates_[g];
        const int id = cell_.net_id(gate.net);
        const auto rects = island(gate, contact);
        const Rect cut = contact_cut(contact);
        const Rect li = gate_li(contact);

        for (const auto& rect : rects)
            if (rect.x0 < kPolySpacing / 2 || rect.x1 > cell_.width - kPolySpacing / 2)
                return false;

        // poly to every other gate
        for (const auto& rect : rects) {
            for (const auto& other : legs_)
                if (other.gate != g && within(rect, other.rect, kPolySpacing))
                    return false;
            for (std::size_t h = 0; h < gates_.size(); ++h)
                if (h != g)
                    for (const auto& other : island_[h])
                        if (within(rect, other, kPolySpacing))
                            return false;
        }

        // the contact keeps off diffusion, and bare poly keeps its distance
        if (crowds(cut, obstacles_.ndiff, kPolyLiconToDiff) || crowds(cut, obstacles_.pdiff, kPolyLiconToPDiff))
            return false;
        for (const auto& bare : bare_poly(gate, contact))
            if (crowds(bare, obstacles_.ndiff, kPolyToDiff) || crowds(bare, obstacles_.pdiff, kPolyToDiff))
                return false;

        // licon
        if (crowds(cut, obstacles_.licons, kLiconSpacing))
            return false;
        for (std::size_t h = 0; h < gates_.size(); ++h)
            if (h != g && !island_[h].empty() && within(cut, contact_cut(chosen_[h]), kLiconSpacing))
                return false;

        // li1 of other nets
        for (const auto& other : obstacles_.li_pads)
            if (other.net != id && within(li, other.rect, kLiSpacing))
                return false;
        for (std::size_t h = 0; h < gates_.size(); ++h)
            if (h != g && !island_[h].empty() && cell_.net_id(gates_[h].net) != id &&
                within(li, gate_li(chosen_[h]), kLiSpacing))
                return false;
        return true;
    }
};

}  // namespace

void place_poly_contacts(const Stick& stick, const std::vector<Gate>& gates, const ContactObstacles& obstacles,
                         CellLayout& cell) {
    ContactSearch search(gates, obstacles, cell);
    auto column_name = [&](const Gate& gate) { return stick.columns[gate.legs.front().column].name; };
    if (!search.run()) {
        // name the gate the search never got past, to guide the stick's author
        const Gate& gate = gates[search.deepest()];
        const std::string why = search.out_of_steps() ? " within the step limit" : "";
        throw StickError(gate.where, "no room for the poly contact of gate " + gate.net + " in column " +
                                         column_name(gate) + why);
    }

    for (std::size_t g = 0; g < gates.size(); ++g) {
        const Gate& gate = gates[g];
        const int id = cell.net_id(gate.net);
        for (const auto& rect : search.island_of(g))
            cell.shapes.push_back(Shape{Layer::poly, rect, -1});
        const Contact& contact = search.contact_of(g);
        cell.shapes.push_back(Shape{Layer::polycont, contact_cut(contact), id});
        cell.shapes.push_back(Shape{Layer::locali, gate_li(contact), id});

        Terminal terminal;
        terminal.what = "gate contact of " + gate.net + " in column " + column_name(gate);
        terminal.nodes.push_back(GridNode{contact.x / kRoutePitchX, contact.y / kRoutePitchY});
        cell.terminals[id].push_back(terminal);
        std::ostringstream note;
        note << "gate " << gate.net << " column " << column_name(gate) << " contact at " << contact.x << " "
             << contact.y;
        cell.notes.push_back(note.str());
    }
}

}  // namespace windo
