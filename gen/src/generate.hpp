#pragma once

#include <string>
#include <vector>

#include "layout.hpp"
#include "router.hpp"
#include "stick.hpp"

namespace windo {

// place, route and pin one cell; throws StickError or RouteError
CellLayout generate(const Stick& stick, std::vector<std::string>& log, const RouteLimits& limits = default_limits());

// generate and write the .mag; on any failure the reason goes to the log and no file is written
int write_cell(const Stick& stick, const std::string& path, std::ostream& log,
               const RouteLimits& limits = default_limits());

// the generator's command line; returns the exit status
int generator_main(int argc, char** argv);

}  // namespace windo
