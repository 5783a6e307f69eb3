#pragma once

#include <map>
#include <set>
#include <vector>

#include "route_graph.hpp"
#include "route_state.hpp"

namespace windo {

// what the drawn cell alone does to one net's geometries
struct FixedPart {
    std::vector<char> blocked;
    std::vector<long> cost;
    std::vector<std::vector<Shape>> shapes;
    std::vector<Rect> reach;    // bounding box of a geometry's shapes, grown by the widest halo
    std::vector<std::vector<const Shape*>> near_own;   // own drawn li1 it may leave a notch against
};

using FixedParts = std::map<int, FixedPart>;   // by net, filled on first use

// per edge, for one connection of one net
struct Prices {
    std::vector<long> weight;
    std::vector<char> allowed;
    std::vector<std::vector<const Shape*>> near_own;   // own li1 the edge may leave a notch against
};

// Drawn shapes of other nets block, routed shapes of other nets cost a conflict, and the
// source's edges lead only into the net's tree.
Prices price(const RouteProblem& problem, const RouteGraph& graph, const DrawnShapes& drawn, const RoutedNets& routed,
             FixedParts& fixed, int net, const std::set<int>& tree);

}  // namespace windo
