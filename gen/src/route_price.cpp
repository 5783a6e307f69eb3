#include "route_price.hpp"

#include <algorithm>

#include "clearance.hpp"
#include "rules.hpp"

namespace windo {

using namespace rules;

namespace {

// keep half a spacing from each side, so any neighbour that does the same is clear
bool inside_cell(const Shape& shape, int width) {
    const int margin = spacing(shape.layer) / 2;
    return shape.rect.x0 >= margin && shape.rect.x1 <= width - margin;
}

long step_cost(const EdgeInfo& info) {
    if (info.kind == EdgeKind::wire)
        return info.layer == li ? kCostLiStep : kCostMet1Step + kCostMet1InCell;
    return kCostMcon;
}

const FixedPart& fixed_part(FixedParts& fixed, const RouteGraph& graph, const DrawnShapes& drawn, int width,
                            int net) {
    auto found = fixed.find(net);
    if (found != fixed.end())
        return found->second;
    FixedPart part;
    const std::size_t count = graph.geo_edges.size();
    part.blocked.assign(count, 0);
    part.cost.assign(count, 0);
    part.shapes.assign(count, {});
    part.reach.assign(count, Rect{});
    part.near_own.assign(count, {});
    for (std::size_t e = 0; e < count; ++e) {
        const EdgeInfo& info = graph.edges[graph.geo_edges[e].front()];
        if (info.kind == EdgeKind::source)
            continue;
        part.shapes[e] = edge_shapes(graph, graph.geo_edges[e].front(), net);
        Rect box = part.shapes[e].front().rect;
        long cost = 0;
        bool blocked = false;
        for (const auto& shape : part.shapes[e]) {
            box = box.unite(shape.rect);
            if (!inside_cell(shape, width))
                blocked = true;
            std::vector<const Shape*> nearby;
            for (const auto& other : drawn.by_layer[int(shape.layer)])
                nearby.push_back(&other);
            if (is_cut(shape.layer))
                for (Layer contact : {Layer::viali, Layer::ndiffc, Layer::pdiffc, Layer::polycont})
                    if (contact != shape.layer)
                        for (const auto& other : drawn.by_layer[int(contact)])
                            nearby.push_back(&other);
            for (const Shape* other : nearby) {
                if (clash(shape, *other)) {
                    if (other->net != net || is_cut(shape.layer))
                        blocked = true;
                    else if (shape.layer == Layer::locali)
                        part.near_own[e].push_back(other);
                } else if (near(shape, *other)) {
                    cost += kCostNearOtherNet;
                }
            }
        }
        part.blocked[e] = blocked;
        part.cost[e] = cost + step_cost(info);
        part.reach[e] = box.grown(kMconSpacing + kRoutePitchX);
    }
    return fixed.emplace(net, std::move(part)).first->second;
}

}  // namespace

Prices price(const RouteProblem& problem, const RouteGraph& graph, const DrawnShapes& drawn, const RoutedNets& routed,
             FixedParts& fixed, int net, const std::set<int>& tree) {
    const FixedPart& part = fixed_part(fixed, graph, drawn, problem.width, net);
    const std::size_t count = graph.geo_edges.size();
    std::vector<long> weight(count, 0);
    std::vector<char> allowed(count, 0);
    std::vector<std::vector<const Shape*>> near_own = part.near_own;

    // routed shapes in buckets of one site, so each edge looks only at its neighbourhood
    const int bucket = kSiteWidth;
    const int across = problem.width / bucket + 3;
    const int down = problem.height / bucket + 3;
    std::vector<std::vector<const Shape*>> buckets(std::size_t(across) * down);
    auto cell_of = [&](int x, int y) {
        const int i = std::clamp(x / bucket + 1, 0, across - 1);
        const int j = std::clamp(y / bucket + 1, 0, down - 1);
        return std::make_pair(i, j);
    };
    // other nets' pin access points cost a conflict, as their routed shapes do
    for (std::size_t owner = 0; owner < routed.shapes.size(); ++owner)
        for (const auto* list : {&routed.shapes[owner], &routed.keepout[owner]}) {
            if (list == &routed.keepout[owner] && int(owner) == net)
                continue;
            for (const auto& other : *list) {
                const auto [i0, j0] = cell_of(other.rect.x0, other.rect.y0);
                const auto [i1, j1] = cell_of(other.rect.x1, other.rect.y1);
                for (int i = i0; i <= i1; ++i)
                    for (int j = j0; j <= j1; ++j)
                        buckets[std::size_t(j) * across + i].push_back(&other);
            }
        }

    std::vector<const Shape*> nearby;
    for (std::size_t g = 0; g < count; ++g) {
        if (part.blocked[g])
            continue;
        nearby.clear();
        const Rect& reach = part.reach[g];
        const auto [i0, j0] = cell_of(reach.x0, reach.y0);
        const auto [i1, j1] = cell_of(reach.x1, reach.y1);
        for (int i = i0; i <= i1; ++i)
            for (int j = j0; j <= j1; ++j)
                for (const Shape* other : buckets[std::size_t(j) * across + i])
                    if (reach.overlaps(other->rect) && std::find(nearby.begin(), nearby.end(), other) == nearby.end())
                        nearby.push_back(other);
        long cost = part.cost[g];
        bool blocked = false;
        for (const Shape* other : nearby) {
            for (const auto& shape : part.shapes[g]) {
                if (clash(shape, *other)) {
                    if (other->net != net)
                        cost += kCostConflict + routed.history[g] * kCostHistory;
                    else if (is_cut(shape.layer))
                        blocked = true;
                    else if (shape.layer == Layer::locali)
                        near_own[g].push_back(other);
                } else if (near(shape, *other)) {
                    cost += kCostNearOtherNet;
                }
            }
        }
        if (blocked)
            continue;
        weight[g] = cost;
        allowed[g] = 1;
    }

    // geometries to edges
    Prices prices;
    prices.weight.assign(graph.edges.size(), 0);
    prices.allowed.assign(graph.edges.size(), 0);
    prices.near_own.assign(graph.edges.size(), {});
    for (std::size_t e = 0; e < graph.edges.size(); ++e) {
        const int g = graph.geo_of[e];
        if (g < 0) {
            prices.allowed[e] = tree.count(graph.key_of(graph.edges[e].b)) ? 1 : 0;
            continue;
        }
        prices.weight[e] = weight[g];
        prices.allowed[e] = allowed[g];
        if (!near_own[g].empty())
            prices.near_own[e] = near_own[g];
    }
    return prices;
}

}  // namespace windo
