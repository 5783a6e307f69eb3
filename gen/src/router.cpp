#include "router.hpp"

#include <algorithm>

#include "route_graph.hpp"
#include "route_notch.hpp"
#include "route_search.hpp"
#include "route_state.hpp"
#include "rules.hpp"

namespace windo {

using namespace rules;

RouteLimits default_limits() { return RouteLimits{kRipUpPasses, kExpansionCap}; }

DrawnShapes::DrawnShapes(const RouteProblem& problem) {
    for (const auto& shape : problem.fixed)
        if (shape.net >= 0)
            by_layer[int(shape.layer)].push_back(shape);
    own.assign(problem.nets.size(), {});
    for (const auto& list : by_layer)
        for (const auto& shape : list)
            if (shape.net < int(problem.nets.size()))
                own[shape.net].push_back(&shape);
}

namespace {

void validate(const RouteProblem& problem) {
    if (problem.columns < 1 || problem.rows < 1)
        throw RouteError("router: empty grid", {});
    if (problem.terminals.size() != problem.nets.size())
        throw RouteError("router: terminals and nets disagree", {});
    for (std::size_t n = 0; n < problem.nets.size(); ++n)
        for (const auto& terminal : problem.terminals[n]) {
            if (terminal.nodes.empty())
                throw RouteError("router: net " + problem.nets[n] + " has a terminal with no node (" + terminal.what + ")",
                                 {problem.nets[n]});
            if (terminal.pin && !terminal.alternatives)
                throw RouteError("router: the pin of net " + problem.nets[n] + " is not a set of alternatives",
                                 {problem.nets[n]});
            for (const auto& node : terminal.nodes)
                if (node.i < 1 || node.i > problem.columns || node.j < 1 || node.j > problem.rows)
                    throw RouteError("router: net " + problem.nets[n] + " has a terminal outside the grid at (" +
                                         std::to_string(node.i) + ", " + std::to_string(node.j) + ") (" +
                                         terminal.what + ")",
                                     {problem.nets[n]});
        }
}

}  // namespace

RouteResult route(const RouteProblem& problem, const RouteLimits& limits) {
    validate(problem);
    const RouteGraph graph(problem.columns, problem.rows);
    const DrawnShapes drawn(problem);
    RoutedNets routed;
    routed.shapes.assign(problem.nets.size(), {});
    routed.paths.assign(problem.nets.size(), {});
    routed.access.assign(problem.nets.size(), {});
    routed.keepout.assign(problem.nets.size(), {});
    routed.history.assign(graph.geo_edges.size(), 0);

    RouteResult result;
    route_nets(problem, limits, graph, drawn, routed, result);
    fill_metal_notches(problem, drawn, routed, result.log);
    for (std::size_t n = 0; n < problem.nets.size(); ++n) {
        for (const auto& shape : routed.shapes[n])
            result.shapes.push_back(shape);
        result.nodes.push_back(routed.paths[n]);
        result.access.push_back(routed.access[n]);
        const auto on_met1 = std::count_if(routed.paths[n].begin(), routed.paths[n].end(),
                                           [](const RouteStep& step) { return step.layer == m1; });
        if (on_met1 > 0)
            result.log.push_back("net " + problem.nets[n] + " takes met1 at " + std::to_string(on_met1) + " nodes");
    }
    return result;
}

}  // namespace windo
