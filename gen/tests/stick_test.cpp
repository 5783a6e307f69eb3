#define BOOST_TEST_MODULE stick
#include <boost/test/included/unit_test.hpp>

#include "place.hpp"
#include "stick.hpp"

using namespace windo;

namespace {

// the error must name this file and the line that holds the fault
void expect_error(const Stick& stick, int line, const std::string& words) {
    try {
        place(stick);
        BOOST_FAIL("the stick was placed although it is garbled");
    } catch (const StickError& error) {
        const std::string text = error.what();
        BOOST_TEST_INFO(text);
        BOOST_CHECK(text.find("stick_test.cpp:" + std::to_string(line) + ":") != std::string::npos);
        BOOST_CHECK(text.find(words) != std::string::npos);
    }
}

StickBuilder inverter() {
    StickBuilder s("test_inv");
    s.inputs({"A"});
    s.outputs({"Y"});
    s.column("a").nmos("mn", "A", 0.42).pmos("mp", "A", 0.42);
    return s;
}

}  // namespace

BOOST_AUTO_TEST_CASE(good_inverter_places) {
    auto s = inverter();
    s.strip(Side::n, "Y [mn] VGND");
    s.strip(Side::p, "Y [mp] VPWR");
    const CellLayout cell = place(s.stick());
    BOOST_CHECK_EQUAL(cell.width, 1380);
    BOOST_CHECK_EQUAL(cell.ports.size(), 6u);
    BOOST_CHECK_EQUAL(cell.ports.front().name, "A");
    BOOST_CHECK_EQUAL(cell.ports.back().name, "Y");
}

BOOST_AUTO_TEST_CASE(unknown_net_names_its_line) {
    auto s = inverter();
    s.strip(Side::n, "Y [mn] VGND");
    const int line = __LINE__ + 1;
    s.strip(Side::p, "Yy [mp] VPWR");
    expect_error(s.stick(), line, "unknown net Yy");
}

BOOST_AUTO_TEST_CASE(unknown_gate_net_names_its_line) {
    StickBuilder s("test_gate");
    s.inputs({"A"});
    s.outputs({"Y"});
    const int line = __LINE__ + 1;
    s.column("a").nmos("mn", "B", 0.42);
    s.strip(Side::n, "Y [mn] VGND");
    expect_error(s.stick(), line, "unknown net B");
}

BOOST_AUTO_TEST_CASE(missing_device_names_its_line) {
    auto s = inverter();
    const int line = __LINE__ + 1;
    s.strip(Side::n, "Y [mx] VGND");
    s.strip(Side::p, "Y [mp] VPWR");
    expect_error(s.stick(), line, "names a missing device mx");
}

BOOST_AUTO_TEST_CASE(device_of_the_other_side_names_its_line) {
    auto s = inverter();
    const int line = __LINE__ + 1;
    s.strip(Side::n, "Y [mp] VGND");
    s.strip(Side::p, "Y [mn] VPWR");
    expect_error(s.stick(), line, "stands in the n strip");
}

BOOST_AUTO_TEST_CASE(empty_strip_names_its_line) {
    auto s = inverter();
    s.strip(Side::n, "Y [mn] VGND");
    const int line = __LINE__ + 1;
    s.strip(Side::p, "   ");
    expect_error(s.stick(), line, "p strip is empty");
}

BOOST_AUTO_TEST_CASE(empty_segment_names_its_line) {
    auto s = inverter();
    s.strip(Side::n, "Y [mn] VGND");
    const int line = __LINE__ + 1;
    s.strip(Side::p, "Y [mp] VPWR |");
    expect_error(s.stick(), line, "empty segment");
}

BOOST_AUTO_TEST_CASE(device_left_out_names_its_line) {
    StickBuilder s("test_left_out");
    s.inputs({"A"});
    s.outputs({"Y"});
    const int line = __LINE__ + 1;
    s.column("a").nmos("mn", "A", 0.42).pmos("mp", "A", 0.42);
    s.strip(Side::n, "Y [mn] VGND");
    expect_error(s.stick(), line, "mp stands in no strip");
}

// poly.7 of the wider device would reach the narrower one's poly, so the node is stretched by a site
BOOST_AUTO_TEST_CASE(width_step_between_neighbours_adds_a_site) {
    StickBuilder s("test_step");
    s.inputs({"A", "B"});
    s.outputs({"Y"});
    s.nets({"m"});
    s.column("a").nmos("mna", "A", 0.42);
    s.column("b").nmos("mnb", "B", 0.42);
    s.strip(Side::n, "Y [mna] m [mnb] VGND");
    BOOST_CHECK_EQUAL(place(s.stick()).width, 1840);

    StickBuilder t("test_step");
    t.inputs({"A", "B"});
    t.outputs({"Y"});
    t.nets({"m"});
    t.column("a").nmos("mna", "A", 0.42);
    t.column("b").nmos("mnb", "B", 0.65);
    t.strip(Side::n, "Y [mna] m [mnb] VGND");
    BOOST_CHECK_EQUAL(place(t.stick()).width, 2300);
}

// two segments of one strip keep difftap.3 between their end contacts
BOOST_AUTO_TEST_CASE(break_between_neighbours_adds_sites) {
    StickBuilder s("test_break");
    s.inputs({"A", "B"});
    s.outputs({"Y", "Z"});
    s.column("a").nmos("mna", "A", 0.42);
    s.column("b").nmos("mnb", "B", 0.42);
    s.strip(Side::n, "Y [mna] VGND | Z [mnb] VGND");
    const CellLayout cell = place(s.stick());
    BOOST_CHECK_EQUAL(cell.width, 1840 + 920);
}

BOOST_AUTO_TEST_CASE(off_grid_width_names_its_line) {
    StickBuilder s("test_grid");
    s.inputs({"A"});
    s.outputs({"Y"});
    const int line = __LINE__ + 1;
    BOOST_CHECK_EXCEPTION(s.column("a").nmos("mn", "A", 0.4213), StickError, [&](const StickError& error) {
        return std::string(error.what()).find("stick_test.cpp:" + std::to_string(line) + ":") != std::string::npos;
    });
}

// the row holds an nfet up to 0.73 um (difftap.9 to the nwell) and a pfet up to 1.0 um (difftap.8)
Stick wide(double n_width, double p_width, int& line) {
    StickBuilder s("test_wide");
    s.inputs({"A", "B"});
    s.outputs({"Y", "Z"});
    line = __LINE__ + 1;
    s.column("a").nmos("mn", "A", n_width);
    s.column("gap");
    s.column("gap2");
    s.column("b").pmos("mp", "B", p_width);
    s.strip(Side::n, "Y [mn] VGND");
    s.strip(Side::p, "Z [mp] VPWR");
    return s.stick();
}

BOOST_AUTO_TEST_CASE(device_wider_than_the_row_names_its_line) {
    int line = 0;
    BOOST_CHECK_NO_THROW(place(wide(0.73, 1.0, line)));
    const Stick n_wide = wide(0.735, 1.0, line);
    expect_error(n_wide, line, "mn is wider than the row allows");
    const Stick p_wide = wide(0.73, 1.005, line);
    expect_error(p_wide, line + 3, "mp is wider than the row allows");
}
