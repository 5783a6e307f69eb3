#pragma once

#include "geometry.hpp"

namespace windo {

// the least gap between two pieces of one layer, 0 for a layer the router never meets
int spacing(Layer layer);

bool is_cut(Layer layer);
bool is_contact(Layer layer);

// Two shapes that may not stand where they are. Cuts keep their spacing from every cut, even of
// their own net, and pieces of one net either merge or keep the full spacing.
bool clash(const Shape& mine, const Shape& other);

// another net's shape within one grid step beyond the spacing
bool near(const Shape& mine, const Shape& other);

}  // namespace windo
