#pragma once

#include "layout.hpp"
#include "stick.hpp"

namespace windo {

// Reads a stick and places devices, diffusion, poly, contacts, wells, implants and rails
// in the template. Throws StickError for a stick that can't be placed as written.
CellLayout place(const Stick& stick);

}  // namespace windo
