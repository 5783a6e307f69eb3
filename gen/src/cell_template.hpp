#pragma once

#include <string>

#include "layout.hpp"
#include "stick.hpp"

namespace windo {

// A new cell with its nets numbered: ports in the template's order (inputs, VGND, VNB, VPB,
// VPWR, outputs), then the inner nets.
CellLayout start_cell(const Stick& stick);

// wells, rails with their mcon and terminals, and the supply labels, across the placed width
void draw_template(CellLayout& cell);

// a label that carries the index, class and use of the port it names, if any
Label port_label(const CellLayout& cell, const std::string& name, Layer layer, const Rect& rect);

// a plain li1 label on the first terminal of each probed inner net
void label_probes(const Stick& stick, CellLayout& cell);

}  // namespace windo
