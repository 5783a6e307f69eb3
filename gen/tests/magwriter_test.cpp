#define BOOST_TEST_MODULE magwriter
#define BOOST_TEST_NO_MAIN
#include <boost/test/included/unit_test.hpp>

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>

#include "generate.hpp"
#include "magwriter.hpp"
#include "place.hpp"
#include "rules.hpp"
#include "stick.hpp"
#include "walls.hpp"

using namespace windo;
using namespace windo::rules;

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

std::string read(const std::string& path) {
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

}  // namespace

// tests/cases/one_device.mag is written by `magwriter_test --write tests/cases/one_device.mag`
BOOST_AUTO_TEST_CASE(one_device_cell_is_a_fixed_file) {
    const char* cases = std::getenv("WINDO_CASES");
    BOOST_REQUIRE_MESSAGE(cases, "WINDO_CASES is not set; ctest sets it to the tests/cases folder");
    const std::string path = std::string(cases) + "/one_device.mag";
    BOOST_REQUIRE_MESSAGE(std::ifstream(path).good(), "missing " + path);
    BOOST_CHECK(written(one_device()) == read(path));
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

// VGND li1 drawn round the contact of Y leaves Y no way out, so Y is named and nothing is written
BOOST_AUTO_TEST_CASE(unroutable_cell_writes_no_file) {
    CellLayout placed = place(one_device());
    const int y = placed.net_id("Y");
    const int ground = placed.net_id("VGND");
    Rect pad;
    for (const auto& shape : placed.shapes)
        if (shape.net == y && shape.layer == Layer::locali)
            pad = shape.rect;
    BOOST_REQUIRE(!pad.empty());
    for (const Rect& wall : ring(pad, kLiSpacing, kLiWidth))
        placed.shapes.push_back(Shape{Layer::locali, wall, ground});

    const std::string path = "unroutable_cell_writes_no_file.mag";
    std::remove(path.c_str());
    std::ostringstream log;
    BOOST_CHECK_NE(write_cell(placed, path, log), 0);
    BOOST_TEST_INFO(log.str());
    BOOST_CHECK(!std::ifstream(path).good());
    BOOST_CHECK(log.str().find("no path for Y") != std::string::npos);
    BOOST_CHECK(log.str().find("unrouted net Y\n") != std::string::npos);
    BOOST_CHECK(log.str().find("unrouted net A\n") == std::string::npos);
}

// a stick that can't be placed writes no file either
BOOST_AUTO_TEST_CASE(garbled_stick_writes_no_file) {
    Stick garbled = one_device();
    garbled.strips.front().order = "Y [mx] VGND";
    const std::string path = "garbled_stick_writes_no_file.mag";
    std::remove(path.c_str());
    std::ostringstream log;
    BOOST_CHECK_NE(write_cell(garbled, path, log), 0);
    BOOST_CHECK(!std::ifstream(path).good());
    BOOST_CHECK(log.str().find("missing device mx") != std::string::npos);
}

// `--write FILE` writes the one-device cell and runs no test
int main(int argc, char** argv) {
    if (argc == 3 && std::string(argv[1]) == "--write") {
        std::ofstream file(argv[2]);
        file << written(one_device());
        file.close();
        if (!file) {
            std::cerr << "magwriter_test: cannot write " << argv[2] << "\n";
            return 1;
        }
        return 0;
    }
    return boost::unit_test::unit_test_main(init_unit_test_suite, argc, argv);
}
