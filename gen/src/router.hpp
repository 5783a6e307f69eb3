#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "layout.hpp"

namespace windo {

class RouteError : public std::runtime_error {
public:
    RouteError(const std::string& what, std::vector<std::string> nets, std::vector<std::string> log = {})
        : std::runtime_error(what), nets_(std::move(nets)), log_(std::move(log)) {}
    const std::vector<std::string>& nets() const { return nets_; }
    const std::vector<std::string>& log() const { return log_; }

private:
    std::vector<std::string> nets_;
    std::vector<std::string> log_;
};

// routing layers, bottom up; a cell holds no met2, so the block router keeps every met2 track over it
enum RouteLayer { li = 0, m1 = 1, route_layers = 2 };

struct RouteProblem {
    int columns = 0;      // grid nodes i = 1 .. columns
    int rows = 0;         // grid nodes j = 1 .. rows
    int width = 0;        // cell outline, nm
    int height = 0;
    std::vector<std::string> nets;
    std::vector<Shape> fixed;                        // conductors already drawn, with their nets
    std::vector<std::vector<Terminal>> terminals;    // per net; nodes are on li1
};

struct RouteStep {
    int layer;
    GridNode node;
};

struct RouteResult {
    std::vector<Shape> shapes;                       // new wires, contacts and vias
    std::vector<std::vector<RouteStep>> nodes;       // per net, every node it occupies
    std::vector<std::vector<GridNode>> access;       // per net, the two access nodes of its pin
    long cost = 0;
    int passes = 0;
    long expansions = 0;                             // the most that one connection needed
    std::vector<std::string> log;
};

struct RouteLimits {
    int passes;
    long expansions;
};

RouteLimits default_limits();

// Routes every net of the problem, or throws RouteError naming the nets left unjoined.
RouteResult route(const RouteProblem& problem, const RouteLimits& limits = default_limits());

}  // namespace windo
