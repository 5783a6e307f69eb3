#define BOOST_TEST_MODULE place
#include <boost/test/included/unit_test.hpp>

#include <map>

#include "cell_template.hpp"
#include "place.hpp"
#include "rules.hpp"
#include "stick.hpp"

using namespace windo;
using namespace windo::rules;

namespace {

// the router row of a net's gate contact
int contact_row(const CellLayout& cell, const std::string& net) {
    for (const auto& terminal : cell.terminals[cell.net_id(net)])
        if (terminal.what.rfind("gate contact", 0) == 0)
            return terminal.nodes.front().j * kRoutePitchY;
    return -1;
}

// one column whose gate is shared by an nfet and a pfet of the given widths
Stick shared_gate(double n_width, double p_width) {
    StickBuilder s("test_shared");
    s.inputs({"A"});
    s.outputs({"Y"});
    s.column("a").nmos("mn", "A", n_width).pmos("mp", "A", p_width);
    s.strip(Side::n, "Y [mn] VGND");
    s.strip(Side::p, "Y [mp] VPWR");
    return s.stick();
}

}  // namespace

BOOST_AUTO_TEST_CASE(ports_in_template_order) {
    StickBuilder s("test_ports");
    s.inputs({"A", "B"});
    s.outputs({"Y"});
    s.nets({"m"});
    const CellLayout cell = start_cell(s.stick());
    const std::vector<std::string> names = {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"};
    BOOST_REQUIRE_EQUAL(cell.ports.size(), names.size());
    for (std::size_t k = 0; k < names.size(); ++k) {
        BOOST_CHECK_EQUAL(cell.ports[k].name, names[k]);
        BOOST_CHECK_EQUAL(cell.ports[k].index, int(k) + 1);
    }
    BOOST_CHECK_EQUAL(cell.nets.back(), "m");
    BOOST_CHECK(cell.needs_pin[cell.net_id("A")] && cell.needs_pin[cell.net_id("Y")]);
    BOOST_CHECK(!cell.needs_pin[cell.net_id("VGND")] && !cell.needs_pin[cell.net_id("m")]);

    const Label ground = port_label(cell, "VGND", Layer::metal1, Rect{});
    BOOST_CHECK_EQUAL(ground.port_index, 3);
    BOOST_CHECK_EQUAL(ground.port_class, "bidirectional");
    BOOST_CHECK_EQUAL(ground.port_use, "ground");
    BOOST_CHECK_EQUAL(port_label(cell, "m", Layer::locali, Rect{}).port_index, 0);
}

BOOST_AUTO_TEST_CASE(template_labels_and_rails) {
    CellLayout cell = start_cell(shared_gate(0.42, 0.42));
    cell.width = 1380;
    cell.height = kCellHeight;
    draw_template(cell);
    BOOST_REQUIRE_EQUAL(cell.labels.size(), 4u);
    const Rect pwell{kPwellInset, kPwellBottom, cell.width - kPwellInset, kPwellTop};
    for (const auto& label : cell.labels) {
        BOOST_CHECK_GT(label.port_index, 0);
        if (label.text == "VNB")
            BOOST_CHECK(pwell.contains(label.rect));
        if (label.text == "VPB")
            BOOST_CHECK(label.rect == Rect::centred(kTrackOffsetX, kCellHeight, kMcon, kMcon));
        BOOST_CHECK_EQUAL(label.abutment, label.text == "VGND" || label.text == "VPWR");
    }
    for (const char* rail : {"VGND", "VPWR"}) {
        BOOST_REQUIRE_EQUAL(cell.terminals[cell.net_id(rail)].size(), 1u);
        BOOST_CHECK_EQUAL(cell.terminals[cell.net_id(rail)].front().nodes.size(), std::size_t(cell.columns_x()));
    }
}

BOOST_AUTO_TEST_CASE(probe_without_contact_fails) {
    StickBuilder s("test_probe");
    s.inputs({"A"});
    s.outputs({"Y"});
    s.nets({"m"});
    s.probes({"m"});
    s.column("a").nmos("mn", "A", 0.42);
    s.strip(Side::n, "Y [mn] VGND");
    try {
        place(s.stick());
        BOOST_FAIL("a probe with nothing to label was placed");
    } catch (const StickError& error) {
        BOOST_CHECK(std::string(error.what()).find("probe m has no contact to label") != std::string::npos);
    }
}

// An n gate starts below the centre row and a p gate above it, whichever column comes first.
// Two spare columns keep the two contacts' poly apart.
BOOST_AUTO_TEST_CASE(contact_rows_follow_the_gate_side) {
    for (bool n_first : {true, false}) {
        StickBuilder s("test_sides");
        s.inputs({"A", "B"});
        s.outputs({"Y", "Z"});
        if (n_first)
            s.column("a").nmos("mn", "A", 0.42);
        s.column("gap");
        s.column("gap2");
        s.column("b").pmos("mp", "B", 0.42);
        if (!n_first) {
            s.column("gap3");
            s.column("gap4");
            s.column("a2").nmos("mn", "A", 0.42);
        }
        s.strip(Side::n, "Y [mn] VGND");
        s.strip(Side::p, "Z [mp] VPWR");
        const CellLayout cell = place(s.stick());
        BOOST_TEST_INFO("n column first: " << n_first);
        BOOST_CHECK_EQUAL(contact_row(cell, "A"), kContactRowsN.front());
        BOOST_CHECK_EQUAL(contact_row(cell, "B"), kContactRowsP.front());
    }
    BOOST_CHECK_EQUAL(contact_row(place(shared_gate(0.42, 0.42)), "A"), kContactRowsNP.front());
}

// beside a 0.73 um nfet the contact needs row 1360, which licon.9 allows up to a 0.805 um pfet
BOOST_AUTO_TEST_CASE(no_room_for_a_contact_names_the_gate) {
    BOOST_CHECK_EQUAL(contact_row(place(shared_gate(0.73, 0.805)), "A"), 1360);
    try {
        place(shared_gate(0.73, 0.81));
        BOOST_FAIL("a contact was placed with no room for it");
    } catch (const StickError& error) {
        BOOST_CHECK(std::string(error.what()).find("no room for the poly contact of gate A in column a") !=
                    std::string::npos);
    }
}

namespace {

// an inverter whose output devices are folded, as an output stage of several drives is drawn
Stick folded_inverter(int count) {
    StickBuilder s("test_folded");
    s.inputs({"A"});
    s.outputs({"Y"});
    s.column("out").fingers(count).nmos("XN", "A", 0.42).pmos("XP", "A", 1.0);
    s.strip(Side::n, count % 2 ? "Y [XN] VGND" : "Y [XN:VGND] Y");
    s.strip(Side::p, count % 2 ? "VPWR [XP] Y" : "VPWR [XP:Y] VPWR");
    return s.stick();
}

int count_terminals(const CellLayout& cell, const std::string& net, const std::string& what) {
    int count = 0;
    for (const auto& terminal : cell.terminals[cell.net_id(net)])
        count += terminal.what.rfind(what, 0) == 0;
    return count;
}

}  // namespace

BOOST_AUTO_TEST_CASE(folded_device_takes_neighbouring_columns) {
    const std::vector<std::string> suffixes = {"", "_F2", "_F3", "_F4"};
    for (int count : {1, 2, 4}) {
        BOOST_TEST_INFO("fingers: " << count);
        const Stick stick = folded_inverter(count);
        BOOST_REQUIRE_EQUAL(stick.columns.size(), std::size_t(count));
        for (int k = 0; k < count; ++k) {
            const Column& column = stick.columns[k];
            BOOST_CHECK_EQUAL(column.name, k ? "out_f" + std::to_string(k + 1) : "out");
            BOOST_CHECK_EQUAL(column.finger, k + 1);
            BOOST_CHECK_EQUAL(column.fingers, count);
            BOOST_REQUIRE(column.n && column.p);
            BOOST_CHECK_EQUAL(column.n->name, "XN" + suffixes[k]);
            BOOST_CHECK_EQUAL(column.p->name, "XP" + suffixes[k]);
            BOOST_CHECK_EQUAL(column.n->width, 420);
            BOOST_CHECK_EQUAL(column.p->width, 1000);
            BOOST_CHECK_EQUAL(column.n->gate, "A");
        }
    }
}

// source and drain alternate, and every node but the two ends is shared by two fingers
BOOST_AUTO_TEST_CASE(folded_device_nodes_alternate) {
    const std::map<int, std::vector<std::string>> n_nets = {
        {1, {"Y", "VGND"}}, {2, {"Y", "VGND", "Y"}}, {4, {"Y", "VGND", "Y", "VGND", "Y"}}};
    const std::map<int, std::vector<std::string>> p_nets = {
        {1, {"VPWR", "Y"}}, {2, {"VPWR", "Y", "VPWR"}}, {4, {"VPWR", "Y", "VPWR", "Y", "VPWR"}}};
    for (int count : {1, 2, 4}) {
        BOOST_TEST_INFO("fingers: " << count);
        const Stick stick = folded_inverter(count);
        const Strips strips = read_strips(stick, check_nets(stick));
        BOOST_CHECK_EQUAL(strips.devices.size(), std::size_t(2 * count));
        BOOST_CHECK(strips.width_steps.empty());
        for (Side side : {Side::n, Side::p}) {
            const auto& nets = side == Side::n ? n_nets.at(count) : p_nets.at(count);
            std::vector<const Region*> regions;
            for (const auto& region : strips.regions)
                if (region.side == side)
                    regions.push_back(&region);
            BOOST_REQUIRE_EQUAL(regions.size(), nets.size());
            for (std::size_t k = 0; k < nets.size(); ++k) {
                BOOST_CHECK_EQUAL(regions[k]->net, nets[k]);
                BOOST_CHECK_EQUAL(regions[k]->first, k ? 2 * int(k) - 1 : 0);
                BOOST_CHECK_EQUAL(regions[k]->last, k + 1 < nets.size() ? 2 * int(k) : 2 * count - 1);
                BOOST_CHECK_EQUAL(regions[k]->width, side == Side::n ? 420 : 1000);
                BOOST_CHECK_EQUAL(regions[k]->segment, regions[0]->segment);
            }
        }
    }
}

// one poly contact, and a bar at its row across every finger's gate
BOOST_AUTO_TEST_CASE(folded_gates_share_one_contact) {
    for (int count : {1, 2, 4}) {
        BOOST_TEST_INFO("fingers: " << count);
        const CellLayout cell = place(folded_inverter(count));
        BOOST_CHECK_EQUAL(cell.width, kSiteWidth * (count + 2));
        BOOST_CHECK_EQUAL(count_terminals(cell, "A", "gate contact"), 1);
        int contacts = 0;
        for (const auto& shape : cell.shapes)
            contacts += shape.layer == Layer::polycont;
        BOOST_CHECK_EQUAL(contacts, 1);

        const int first_axis = kEdgeNode + kSiteWidth / 2;
        const int last_axis = first_axis + (count - 1) * kSiteWidth;
        const int row = contact_row(cell, "A");
        bool bar = count == 1;
        for (const auto& shape : cell.shapes)
            bar = bar || (shape.layer == Layer::poly && shape.rect.x0 <= first_axis && shape.rect.x1 >= last_axis &&
                          shape.rect.y0 < row && shape.rect.y1 > row);
        BOOST_CHECK(bar);

        BOOST_CHECK_EQUAL(count_terminals(cell, "Y", "n diffusion contact"), count / 2 + 1);
        BOOST_CHECK_EQUAL(count_terminals(cell, "Y", "p diffusion contact"), (count + 1) / 2);
    }
}
