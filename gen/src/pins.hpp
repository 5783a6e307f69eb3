#pragma once

#include <vector>

#include "layout.hpp"

namespace windo {

// A node where the block router's via onto a li1 pin fits: on the kit's track grid, with the
// via's met1 landing clear of the rails and of the cell's sides.
bool access_node(int width, int height, const GridNode& node);

// the via's met1 landing and cut at an access node, which other nets keep their spacing from
std::vector<Shape> access_keepout(const GridNode& node, int net);

}  // namespace windo
