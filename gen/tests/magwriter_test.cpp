#define BOOST_TEST_MODULE magwriter
#include <boost/test/included/unit_test.hpp>

#include <cstdlib>
#include <fstream>
#include <sstream>

#include "generate.hpp"
#include "magwriter.hpp"
#include "stick.hpp"

using namespace windo;

namespace {

Stick one_device() {
    StickBuilder s("one_device");
    s.inputs({"A"});
    s.outputs({"Y"});
    s.column("a").nmos("mn", "A", 0.42);
    s.strip(Side::n, "Y [mn] VGND");
    return s.stick();
}

std::string written(const Stick& stick) {
    std::vector<std::string> log;
    const CellLayout cell = generate(stick, log);
    std::ostringstream text;
    write_mag(cell, text);
    return text.str();
}

}  // namespace

// tests/cases/one_device.mag was written by this test with WINDO_WRITE_CASE set
BOOST_AUTO_TEST_CASE(one_device_cell_is_a_fixed_file) {
    const std::string text = written(one_device());
    const std::string path = std::string(WINDO_CASES) + "/one_device.mag";
    if (std::getenv("WINDO_WRITE_CASE")) {
        std::ofstream(path) << text;
        return;
    }
    std::ifstream file(path);
    BOOST_REQUIRE_MESSAGE(file.good(), "missing " + path);
    std::stringstream expected;
    expected << file.rdbuf();
    BOOST_CHECK(text == expected.str());
}

BOOST_AUTO_TEST_CASE(two_runs_give_the_same_file) {
    BOOST_CHECK(written(one_device()) == written(one_device()));
}

BOOST_AUTO_TEST_CASE(header_and_template_properties) {
    const std::string text = written(one_device());
    BOOST_CHECK(text.rfind("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n", 0) == 0);
    BOOST_CHECK(text.find("string FIXED_BBOX 0 0 276 544\n") != std::string::npos);
    BOOST_CHECK(text.find("string LEFsite unithd\n") != std::string::npos);
    BOOST_CHECK(text.find("string MASKHINTS_NSDM 0 -38 276 203\n") != std::string::npos);
    BOOST_CHECK(text.find("<< scnmos >>\n") != std::string::npos);
    BOOST_CHECK(text.find("port 1 nsew signal input\n") != std::string::npos);
    BOOST_CHECK(text.find("port 6 nsew signal output\n") != std::string::npos);
}

// a net the router can't join is named, and nothing is written
BOOST_AUTO_TEST_CASE(unroutable_cell_writes_no_file) {
    StickBuilder s("no_room");
    s.inputs({"A"});
    s.outputs({"Y"});
    s.column("a").nmos("mn", "A", 0.42);
    s.strip(Side::n, "Y [mn] VGND");
    const std::string path = "unroutable_cell_writes_no_file.mag";
    std::remove(path.c_str());
    std::ostringstream log;
    const int status = write_cell(s.stick(), path, log, RouteLimits{0, 0});
    BOOST_CHECK_NE(status, 0);
    BOOST_CHECK(!std::ifstream(path).good());
    BOOST_CHECK(log.str().find("unrouted net") != std::string::npos);
}
