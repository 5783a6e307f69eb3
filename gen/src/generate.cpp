#include "generate.hpp"

#include <fstream>
#include <iostream>
#include <sstream>

#include "cell_template.hpp"
#include "magwriter.hpp"
#include "pins.hpp"
#include "place.hpp"
#include "router.hpp"
#include "rules.hpp"

namespace windo {

using namespace rules;

namespace {

int not_written(std::ostream& log, const std::string& cell, const std::string& path, const std::string& why) {
    log << "windo-gen: " << cell << ": " << why << "\n";
    log << "windo-gen: " << path << " not written\n";
    return 1;
}

}  // namespace

CellLayout generate(const Stick& stick, std::vector<std::string>& log, const RouteLimits& limits) {
    return route_cell(place(stick), log, limits);
}

CellLayout route_cell(CellLayout cell, std::vector<std::string>& log, const RouteLimits& limits) {
    for (const auto& note : cell.notes)
        log.push_back("place: " + note);

    RouteProblem problem;
    problem.columns = cell.columns_x();
    problem.rows = cell.rows_y();
    problem.width = cell.width;
    problem.height = cell.height;
    problem.nets = cell.nets;
    problem.terminals = cell.terminals;
    for (const auto& shape : cell.shapes)
        if (shape.net >= 0 && (shape.layer == Layer::locali || shape.layer == Layer::viali ||
                               shape.layer == Layer::metal1 ||
                               shape.layer == Layer::ndiffc || shape.layer == Layer::pdiffc || shape.layer == Layer::polycont))
            problem.fixed.push_back(shape);

    // every signal port holds two access nodes of the block router
    Terminal pin;
    pin.alternatives = true;
    pin.pin = true;
    for (int i = 1; i <= problem.columns; ++i)
        for (int j = 1; j <= problem.rows; ++j)
            if (access_node(cell.width, cell.height, GridNode{i, j}))
                pin.nodes.push_back(GridNode{i, j});
    for (std::size_t n = 0; n < cell.nets.size(); ++n)
        if (cell.needs_pin[n]) {
            pin.what = "pin of " + cell.nets[n];
            problem.terminals[n].push_back(pin);
        }

    const RouteResult routes = route(problem, limits);
    for (const auto& line : routes.log)
        log.push_back("route: " + line);
    std::ostringstream summary;
    summary << "route: " << routes.passes << " passes, cost " << routes.cost;
    log.push_back(summary.str());
    for (const auto& shape : routes.shapes)
        cell.shapes.push_back(shape);

    for (std::size_t n = 0; n < cell.nets.size(); ++n) {
        if (!cell.needs_pin[n])
            continue;
        if (n >= routes.access.size() || routes.access[n].size() != 2)
            throw RouteError("router: port " + cell.nets[n] + " has no two access points", {cell.nets[n]});
        const auto& access = routes.access[n];
        const Rect pin = Rect::centred(access[0].i * kRoutePitchX, access[0].j * kRoutePitchY, kLiWidth, kLiWidth);
        cell.labels.push_back(port_label(cell, cell.nets[n], Layer::locali, pin));
        std::ostringstream line;
        line << "pin: " << cell.nets[n];
        for (const auto& node : access)
            line << " (" << node.i * kRoutePitchX << ", " << node.j * kRoutePitchY << ")";
        log.push_back(line.str());
    }
    return cell;
}

int write_cell(const Stick& stick, const std::string& path, std::ostream& log, const RouteLimits& limits) {
    CellLayout placed;
    try {
        placed = place(stick);
    } catch (const std::exception& error) {
        return not_written(log, stick.cell, path, error.what());
    }
    return write_cell(placed, path, log, limits);
}

int write_cell(const CellLayout& placed, const std::string& path, std::ostream& log, const RouteLimits& limits) {
    std::vector<std::string> lines;
    const std::string& cell = placed.cell;
    auto flush = [&] {
        for (const auto& line : lines)
            log << cell << ": " << line << "\n";
    };
    try {
        const CellLayout layout = route_cell(placed, lines, limits);
        std::ostringstream text;
        write_mag(layout, text);
        flush();
        std::ofstream file(path);
        file << text.str();
        file.close();
        if (!file)
            throw std::runtime_error("cannot write " + path);
    } catch (const RouteError& error) {
        flush();
        for (const auto& line : error.log())
            log << cell << ": route: " << line << "\n";
        for (const auto& net : error.nets())
            log << "windo-gen: " << cell << ": unrouted net " << net << "\n";
        return not_written(log, cell, path, error.what());
    } catch (const std::exception& error) {
        return not_written(log, cell, path, error.what());
    }
    return 0;
}

int generator_main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    if (args.size() == 1 && args[0] == "--list") {
        for (const auto& [name, maker] : stick_registry())
            std::cout << name << "\n";
        return 0;
    }
    // --placed writes the placement alone, for a stick's author to look at
    const bool placed_only = args.size() == 4 && args[3] == "--placed";
    if ((args.size() != 3 && !placed_only) || args[1] != "-o") {
        std::cerr << "usage: windo-gen CELL -o FILE.mag [--placed] | windo-gen --list\n";
        return 2;
    }
    const auto found = stick_registry().find(args[0]);
    if (found == stick_registry().end()) {
        std::cerr << "windo-gen: no stick for cell " << args[0] << "\n";
        return 2;
    }
    try {
        if (placed_only) {
            std::ofstream file(args[2]);
            write_mag(place(found->second()), file);
            return file ? 0 : 1;
        }
        return write_cell(found->second(), args[2], std::cerr);
    } catch (const std::exception& error) {
        return not_written(std::cerr, args[0], args[2], error.what());
    }
}

}  // namespace windo
