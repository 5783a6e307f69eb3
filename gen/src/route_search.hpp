#pragma once

#include "route_graph.hpp"
#include "route_state.hpp"

namespace windo {

// Routes every net with more than one terminal, each by A* from a growing tree, then routes
// again the nets whose shapes clash, with the history cost raised where they clashed, for up
// to limits.passes passes. Sets result.passes, cost, expansions and log. Throws RouteError
// naming the nets that found no path or were still in conflict.
void route_nets(const RouteProblem& problem, const RouteLimits& limits, const RouteGraph& graph,
                const DrawnShapes& drawn, RoutedNets& routed, RouteResult& result);

}  // namespace windo
