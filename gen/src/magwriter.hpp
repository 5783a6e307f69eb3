#pragma once

#include <ostream>
#include <string>

#include "layout.hpp"

namespace windo {

// Writes the cell in Magic's text format, sky130A technology, magscale 1 2 (5 nm units).
// Shapes of one plane are flattened into non-overlapping tiles so that Magic reads back
// exactly the types that were meant.
void write_mag(const CellLayout& cell, std::ostream& out);

}  // namespace windo
