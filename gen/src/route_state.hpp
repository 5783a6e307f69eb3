#pragma once

#include <vector>

#include "router.hpp"

namespace windo {

// The problem's conductors with a net, by layer and by net. The per-net lists point into
// by_layer, so the struct is never copied.
struct DrawnShapes {
    explicit DrawnShapes(const RouteProblem& problem);
    DrawnShapes(const DrawnShapes&) = delete;
    DrawnShapes& operator=(const DrawnShapes&) = delete;

    std::vector<Shape> by_layer[int(Layer::count)];
    std::vector<std::vector<const Shape*>> own;
};

// the routing so far, per net
struct RoutedNets {
    std::vector<std::vector<Shape>> shapes;
    std::vector<std::vector<RouteStep>> paths;   // every node a net occupies
    std::vector<std::vector<GridNode>> access;   // a pin's two access nodes
    std::vector<std::vector<Shape>> keepout;     // their via landings and cuts, never drawn
    std::vector<long> history;                   // per geometry, conflicts seen there
};

}  // namespace windo
