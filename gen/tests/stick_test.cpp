#define BOOST_TEST_MODULE stick
#include <boost/test/included/unit_test.hpp>

#include <tuple>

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

// two nfets whose strip is left to the test
StickBuilder two_nfets(double second_width) {
    StickBuilder s("test_two");
    s.inputs({"A", "B"});
    s.outputs({"Y"});
    s.nets({"m"});
    s.column("a").nmos("mna", "A", 0.42);
    s.column("b").nmos("mnb", "B", second_width);
    return s;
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
    for (const auto& [width, cell_width] : {std::pair<double, int>{0.42, 1840}, {0.65, 2300}}) {
        auto s = two_nfets(width);
        s.strip(Side::n, "Y [mna] m [mnb] VGND");
        BOOST_CHECK_EQUAL(place(s.stick()).width, cell_width);
    }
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

BOOST_AUTO_TEST_CASE(devices_out_of_column_order_name_their_line) {
    auto s = two_nfets(0.42);
    const int line = __LINE__ + 1;
    s.strip(Side::n, "Y [mnb] m [mna] VGND");
    expect_error(s.stick(), line, "mna stands out of column order");
}

BOOST_AUTO_TEST_CASE(garbled_segments_name_their_line) {
    const std::vector<std::pair<std::string, std::string>> garbled = {
        {"Y VGND [mn]", "nets Y and VGND have no device between them"},
        {"[mn] VGND", "device [mn] has no net on its left"},
        {"Y [mn]", "must end with a net"},
        {"Y [mn] VGND | Y [mn] VGND", "mn stands twice"},
    };
    for (const auto& [order, words] : garbled) {
        auto s = inverter();
        s.strip(Side::p, "Y [mp] VPWR");
        const int line = __LINE__ + 1;
        s.strip(Side::n, order);
        expect_error(s.stick(), line, words);
    }
}

BOOST_AUTO_TEST_CASE(supply_listed_as_a_net_fails) {
    StickBuilder s("test_supply");
    s.inputs({"A"});
    s.outputs({"VGND"});
    s.column("a").nmos("mn", "A", 0.42);
    s.strip(Side::n, "VGND [mn] VGND");
    BOOST_CHECK_THROW(check_nets(s.stick()), StickError);
}

// regions, width steps and breaks as read from one strip
BOOST_AUTO_TEST_CASE(strip_regions_steps_and_breaks) {
    StickBuilder s("test_regions");
    s.inputs({"A", "B", "C"});
    s.outputs({"Y", "Z"});
    s.nets({"m"});
    s.column("a").nmos("mna", "A", 0.42);
    s.column("b").nmos("mnb", "B", 0.65);
    s.column("c").nmos("mnc", "C", 0.42);
    s.strip(Side::n, "Y [mna] m [mnb] VGND | Z [mnc] VGND");
    const Strips strips = read_strips(s.stick(), check_nets(s.stick()));
    BOOST_REQUIRE_EQUAL(strips.regions.size(), 5u);
    const Region& m = strips.regions[1];
    BOOST_CHECK_EQUAL(m.net, "m");
    BOOST_CHECK_EQUAL(m.first, 1);
    BOOST_CHECK_EQUAL(m.last, 2);
    BOOST_CHECK_EQUAL(m.width, 650);
    BOOST_CHECK(strips.regions[0].segment_start && !strips.regions[0].segment_end);
    BOOST_CHECK_EQUAL(strips.regions[3].segment, strips.regions[0].segment + 1);
    BOOST_REQUIRE_EQUAL(strips.width_steps.size(), 1u);
    BOOST_CHECK_EQUAL(strips.width_steps[0].left_column, 0);
    BOOST_REQUIRE_EQUAL(strips.breaks.size(), 1u);
    BOOST_CHECK(strips.breaks[0] == std::make_pair(1, 2));
}

// a checkout inside a folder that is itself called sticks must not change the name
BOOST_AUTO_TEST_CASE(source_is_named_from_its_own_folder) {
    const std::pair<const char*, const char*> paths[] = {
        {"/work/sticks/sticks/windo_dand2f_1.cpp", "sticks/windo_dand2f_1.cpp"},
        {"../../sticks/windo_dand2f_1.cpp", "sticks/windo_dand2f_1.cpp"},
        {"sticks/windo_dand2f_1.cpp", "sticks/windo_dand2f_1.cpp"},
        {"/work/sticks/tests/cases/case01.cpp", "case01.cpp"},
        {"/work/oldsticks/case02.cpp", "case02.cpp"},
        {"case03.cpp", "case03.cpp"},
    };
    for (const auto& [path, name] : paths)
        BOOST_CHECK_EQUAL(StickBuilder("named", path).stick().where.file, name);
}

namespace {

// the error of a builder call must name this file and the given line
template <typename Call>
void expect_build_error(Call call, int line, const std::string& words) {
    try {
        call();
        BOOST_FAIL("the builder took a garbled call");
    } catch (const StickError& error) {
        const std::string text = error.what();
        BOOST_TEST_INFO(text);
        BOOST_CHECK(text.find("stick_test.cpp:" + std::to_string(line) + ":") != std::string::npos);
        BOOST_CHECK(text.find(words) != std::string::npos);
    }
}

// an inverter folded into count fingers, whose strips are left to the test
StickBuilder folded(int count) {
    StickBuilder s("test_folded");
    s.inputs({"A"});
    s.outputs({"Y"});
    s.column("out").fingers(count).nmos("XN", "A", 0.42).pmos("XP", "A", 1.0);
    return s;
}

std::vector<std::string> region_nets(const Strips& strips, Side side) {
    std::vector<std::string> nets;
    for (const auto& region : strips.regions)
        if (region.side == side)
            nets.push_back(region.net);
    return nets;
}

}  // namespace

BOOST_AUTO_TEST_CASE(finger_count_up_to_the_limit_places) {
    for (int count : {kFingersMax - 1, kFingersMax}) {
        auto s = folded(count);
        s.strip(Side::n, count % 2 ? "Y [XN] VGND" : "Y [XN:VGND] Y");
        s.strip(Side::p, count % 2 ? "Y [XP] VPWR" : "Y [XP:VPWR] Y");
        BOOST_TEST_INFO("fingers: " << count);
        BOOST_CHECK_EQUAL(place(s.stick()).width, 460 * (count + 2));
    }
}

BOOST_AUTO_TEST_CASE(finger_count_past_the_limit_names_its_line) {
    StickBuilder s("test_too_many");
    const int line = __LINE__ + 1;
    auto call = [&] { s.column("out").fingers(kFingersMax + 1); };
    expect_build_error(call, line, "column out has 17 fingers, outside 1 to 16");
}

BOOST_AUTO_TEST_CASE(garbled_finger_count_names_its_line) {
    for (int count : {0, -1, -4}) {
        StickBuilder s("test_garbled_count");
        const int line = __LINE__ + 1;
        auto call = [&] { s.column("out").fingers(count); };
        expect_build_error(call, line, "column out has " + std::to_string(count) + " fingers, outside 1 to 16");
    }
}

BOOST_AUTO_TEST_CASE(misplaced_fold_names_its_line) {
    {
        StickBuilder s("test_fold_after_devices");
        const int line = __LINE__ + 1;
        auto call = [&] { s.column("out").nmos("XN", "A", 0.42).fingers(2); };
        expect_build_error(call, line, "folded after its devices");
    }
    {
        StickBuilder s("test_fold_after_later_column");
        auto out = s.column("out");
        s.column("next");
        const int line = __LINE__ + 1;
        auto call = [&] { out.fingers(2); };
        expect_build_error(call, line, "folded after a later column");
    }
    {
        StickBuilder s("test_fold_twice");
        const int line = __LINE__ + 1;
        auto call = [&] { s.column("out").fingers(2).fingers(2); };
        expect_build_error(call, line, "column out is folded twice");
    }
    {
        StickBuilder s("test_fold_once_then_twice");
        const int line = __LINE__ + 1;
        auto call = [&] { s.column("out").fingers(1).fingers(2); };
        expect_build_error(call, line, "column out is folded twice");
    }
}

// the names a fold makes must be free, and stay taken afterwards
BOOST_AUTO_TEST_CASE(names_of_a_fold_are_checked) {
    {
        StickBuilder s("test_column_clash");
        s.column("out_f2");
        const int line = __LINE__ + 1;
        auto call = [&] { s.column("out").fingers(2); };
        expect_build_error(call, line, "column out_f2 is given twice");
    }
    {
        StickBuilder s("test_device_clash");
        s.column("out").fingers(2).nmos("XN", "A", 0.42);
        const int line = __LINE__ + 1;
        auto call = [&] { s.column("other").nmos("XN_F2", "A", 0.42); };
        expect_build_error(call, line, "device XN_F2 is given twice");
    }
    {
        StickBuilder s("test_device_clash_later");
        s.column("other").pmos("XN_F2", "A", 0.42);
        const int line = __LINE__ + 1;
        auto call = [&] { s.column("out").fingers(2).nmos("XN", "A", 0.42); };
        expect_build_error(call, line, "device XN_F2 is given twice");
    }
}

BOOST_AUTO_TEST_CASE(three_fingers_end_on_their_other_net) {
    auto s = folded(3);
    s.strip(Side::n, "Y [XN] VGND");
    s.strip(Side::p, "VPWR [XP] Y");
    const Strips strips = read_strips(s.stick(), check_nets(s.stick()));
    BOOST_CHECK(region_nets(strips, Side::n) == (std::vector<std::string>{"Y", "VGND", "Y", "VGND"}));
    BOOST_CHECK(region_nets(strips, Side::p) == (std::vector<std::string>{"VPWR", "Y", "VPWR", "Y"}));
    BOOST_CHECK(strips.width_steps.empty());
    BOOST_CHECK(strips.breaks.empty());
}

// a folded device goes on in the segment from the net on its right end
BOOST_AUTO_TEST_CASE(fold_inside_a_segment) {
    StickBuilder s("test_fold_in_segment");
    s.inputs({"A", "B"});
    s.outputs({"Y"});
    s.nets({"m"});
    s.column("a").fingers(2).nmos("XA", "A", 0.65);
    s.column("b").nmos("XB", "B", 0.65);
    s.strip(Side::n, "m [XA:Y] m [XB] VGND");
    const Strips strips = read_strips(s.stick(), check_nets(s.stick()));
    BOOST_CHECK(region_nets(strips, Side::n) == (std::vector<std::string>{"m", "Y", "m", "VGND"}));
    BOOST_REQUIRE_EQUAL(strips.devices.size(), 3u);
    BOOST_CHECK_EQUAL(strips.devices[1].device->name, "XA_F2");
    BOOST_CHECK_EQUAL(strips.devices[2].column, 2);
}

BOOST_AUTO_TEST_CASE(strip_that_gets_a_fold_wrong_names_its_line) {
    const std::vector<std::tuple<int, std::string, std::string>> garbled = {
        {4, "Y [XN] VGND", "XN has 4 fingers, so the strip gives its other net as [XN:NET]"},
        {4, "Y [XN:VGND] VGND", "XN has 4 fingers, so its right end is Y and not VGND"},
        {2, "Y [XN:VGND] Y [XN_F2] VGND", "XN_F2 is a finger of XN, which the strip names once as [XN]"},
        {2, "Y [XN_F2:VGND] Y", "XN_F2 is a finger of XN"},
        {3, "Y [XN:VGND] VGND", "XN has 3 fingers, so its other net is the one on its right"},
        {1, "Y [XN:VGND] VGND", "XN is not folded, so it takes no :VGND"},
        {2, "Y [XN:vgnd] Y", "unknown net vgnd"},
        {2, "Y [XN:] Y", "must be written as [NAME:NET]"},
        {2, "Y [:VGND] Y", "must be written as [NAME:NET]"},
        {2, "Y [XN:VGND]", "must end with a net"},
    };
    for (const auto& [count, order, words] : garbled) {
        auto s = folded(count);
        s.strip(Side::p, count % 2 ? "Y [XP] VPWR" : "Y [XP:VPWR] Y");
        const int line = __LINE__ + 1;
        s.strip(Side::n, order);
        BOOST_TEST_INFO(order);
        expect_error(s.stick(), line, words);
    }
}
