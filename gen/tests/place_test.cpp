#define BOOST_TEST_MODULE place
#include <boost/test/included/unit_test.hpp>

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
