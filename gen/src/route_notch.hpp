#pragma once

#include <string>
#include <vector>

#include "route_graph.hpp"
#include "route_state.hpp"

namespace windo {

// An edge beside the net's own li1 leaves a notch unless the edge and the two steps before it
// on the path cover the gap between them.
bool leaves_notch(const RouteGraph& graph, const DrawnShapes& drawn, const RoutedNets& routed, int e, Vertex tail,
                  const std::vector<Vertex>& predecessor, const std::vector<const Shape*>& near, int net);

// The edge of a path that crowds a cut, comes within spacing of a separate piece of its own net,
// or leaves a notch in its own li1. Returns -1 for a clean path.
int self_clash(const RouteGraph& graph, const DrawnShapes& drawn, const RoutedNets& routed,
               const std::vector<int>& path_edges, int net);

// Wires are narrower than via landings, so a turn beside a via leaves a slot in its own
// net's metal. Each is filled, and a fill that would come near another net is a RouteError.
void fill_metal_notches(const RouteProblem& problem, const DrawnShapes& drawn, RoutedNets& routed,
                        const std::vector<std::string>& log);

}  // namespace windo
