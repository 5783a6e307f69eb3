#pragma once

#include <string>
#include <vector>

#include "layout.hpp"
#include "router.hpp"
#include "stick.hpp"

namespace windo {

// place, route and pin one cell; throws StickError or RouteError
CellLayout generate(const Stick& stick, std::vector<std::string>& log, const RouteLimits& limits = default_limits());

// route and pin a placed cell; every drawn conductor with a net is fixed for the router
CellLayout route_cell(CellLayout cell, std::vector<std::string>& log, const RouteLimits& limits = default_limits());

// Generates and writes the .mag. On any failure the reason goes to the log, no file is written
// and 1 is returned.
int write_cell(const Stick& stick, const std::string& path, std::ostream& log,
               const RouteLimits& limits = default_limits());
int write_cell(const CellLayout& placed, const std::string& path, std::ostream& log,
               const RouteLimits& limits = default_limits());

// the generator's command line; returns the exit status
int generator_main(int argc, char** argv);

}  // namespace windo
