#include "route_search.hpp"

#include <algorithm>
#include <climits>
#include <set>
#include <sstream>

#include <boost/graph/astar_search.hpp>
#include <boost/graph/filtered_graph.hpp>
#include <boost/property_map/function_property_map.hpp>

#include "clearance.hpp"
#include "pins.hpp"
#include "route_notch.hpp"
#include "route_price.hpp"
#include "rules.hpp"

namespace windo {

using namespace rules;

namespace {

struct Found {
    Vertex vertex;
};
struct OutOfExpansions {};

std::string join_names(const std::vector<std::string>& names) {
    std::string text;
    for (const auto& name : names)
        text += (text.empty() ? "" : ", ") + name;
    return text;
}

struct EdgeFilter {
    const std::vector<char>* allowed = nullptr;
    const Graph* graph = nullptr;
    bool operator()(const Edge& e) const { return (*allowed)[boost::get(boost::edge_index, *graph, e)] != 0; }
};

// li1 steps to the nearest target, plus an mcon from a metal layer
class Heuristic : public boost::astar_heuristic<Graph, long> {
public:
    Heuristic(const RouteGraph* graph, const std::vector<GridNode>* targets) : graph_(graph), targets_(targets) {}
    long operator()(Vertex v) const {
        if (v == graph_->source)
            return 0;
        const RouteStep s = graph_->step(v);
        long best = LONG_MAX;
        for (const auto& t : *targets_) {
            const long d = std::abs(t.i - s.node.i) + std::abs(t.j - s.node.j);
            best = std::min(best, d);
        }
        return best * kCostLiStep + (s.layer > li ? kCostMcon : 0);
    }

private:
    const RouteGraph* graph_;
    const std::vector<GridNode>* targets_;
};

class Visitor : public boost::default_astar_visitor {
public:
    Visitor(const std::vector<char>* targets, long* count, long cap) : targets_(targets), count_(count), cap_(cap) {}
    template <class G>
    void examine_vertex(Vertex u, const G&) {
        if ((*targets_)[u])
            throw Found{u};
        if (++*count_ > cap_)
            throw OutOfExpansions{};
    }

private:
    const std::vector<char>* targets_;
    long* count_;
    long cap_;
};

class Search {
public:
    Search(const RouteProblem& problem, const RouteLimits& limits, const RouteGraph& graph, const DrawnShapes& drawn,
           RoutedNets& routed, RouteResult& result)
        : problem_(problem), limits_(limits), graph_(graph), drawn_(drawn), routed_(routed), result_(result) {}

    void run() {
        std::vector<int> queue;
        for (std::size_t n = 0; n < problem_.nets.size(); ++n)
            if (problem_.terminals[n].size() > 1)
                queue.push_back(int(n));
        std::stable_sort(queue.begin(), queue.end(), [&](int a, int b) {
            return problem_.terminals[a].size() > problem_.terminals[b].size();
        });

        int pass = 0;
        std::vector<std::string> failed;
        while (!queue.empty()) {
            ++pass;
            if (pass > limits_.passes)
                break;
            failed.clear();
            for (int n : queue) {
                routed_.shapes[n].clear();
                routed_.paths[n].clear();
                routed_.access[n].clear();
                routed_.keepout[n].clear();
                if (!route_net(n))
                    failed.push_back(problem_.nets[n]);
            }
            if (!failed.empty()) {
                std::string why;
                for (const auto& line : result_.log)
                    if (line.rfind("net ", 0) == 0)
                        why += "; " + line;
                throw RouteError("router: no path for " + join_names(failed) + why, failed, result_.log);
            }
            const auto conflicted = conflicts();
            std::ostringstream line;
            line << "pass " << pass << ": " << conflicted.size() << " nets in conflict";
            result_.log.push_back(line.str());
            // nets that clash are routed again; the order turns each pass so no net always yields
            queue = conflicted;
            if (!queue.empty())
                std::rotate(queue.begin(), queue.begin() + pass % queue.size(), queue.end());
        }
        result_.passes = pass;
        if (!queue.empty()) {
            std::vector<std::string> names;
            for (int n : queue)
                names.push_back(problem_.nets[n]);
            throw RouteError("router: " + join_names(names) + " still in conflict after " + std::to_string(limits_.passes) +
                                 " passes",
                             names, result_.log);
        }
    }

private:
    const RouteProblem& problem_;
    RouteLimits limits_;
    const RouteGraph& graph_;
    const DrawnShapes& drawn_;
    RoutedNets& routed_;
    RouteResult& result_;
    FixedParts fixed_;

    // one A* search from the net's tree to any node of one terminal; returns the edges taken
    bool connect(int net, const Prices& prices, const Terminal& terminal, std::vector<int>& path_edges,
                 long& path_cost) {
        const Graph& g = graph_.graph;
        const auto& weight = prices.weight;
        const auto& near_own = prices.near_own;

        // a pin site has no pad, so a via straight onto it would leave too little li1 (li.6)
        std::vector<char> allowed = prices.allowed;
        if (terminal.alternatives)
            for (const auto& node : terminal.nodes) {
                const Vertex target = graph_.vertex(li, node.i, node.j);
                for (int run = 0; run < kStates; ++run)
                    for (auto [out, end] = boost::out_edges(graph_.vertex(m1, node.i, node.j, run), g); out != end; ++out)
                        if (boost::target(*out, g) == target)
                            allowed[boost::get(boost::edge_index, g, *out)] = 0;
            }

        std::vector<char> targets(boost::num_vertices(g), 0);
        for (const auto& node : terminal.nodes)
            targets[graph_.vertex(li, node.i, node.j)] = 1;

        EdgeFilter filter{&allowed, &g};
        boost::filtered_graph<Graph, EdgeFilter> view(g, filter);
        std::vector<Vertex> predecessor(boost::num_vertices(g));
        std::vector<long> distance(boost::num_vertices(g), LONG_MAX / 2);
        std::vector<long> rank(boost::num_vertices(g), LONG_MAX / 2);
        // An edge beside the net's own metal costs a notch unless the path that reaches it fills
        // the gap. The predecessor of its tail is final once A* expands that vertex.
        auto weights = boost::make_function_property_map<Edge, long>([&](const Edge& e) {
            const int index = boost::get(boost::edge_index, g, e);
            if (near_own[index].empty())
                return weight[index];
            const bool notch = leaves_notch(graph_, drawn_, routed_, index, boost::source(e, g), predecessor,
                                            near_own[index], net);
            return weight[index] + (notch ? kCostNotch : 0);
        });
        long expansions = 0;
        Visitor visitor(&targets, &expansions, limits_.expansions);
        Heuristic heuristic(&graph_, &terminal.nodes);
        Vertex reached = graph_.source;
        try {
            boost::astar_search(view, graph_.source, heuristic,
                                boost::predecessor_map(predecessor.data())
                                    .distance_map(distance.data())
                                    .rank_map(rank.data())
                                    .weight_map(weights)
                                    .visitor(visitor)
                                    .distance_inf(LONG_MAX / 2));
            return false;
        } catch (const Found& found) {
            reached = found.vertex;
        } catch (const OutOfExpansions&) {
            return false;
        }
        result_.expansions = std::max(result_.expansions, expansions);
        path_cost = distance[reached];
        path_edges.clear();
        Vertex v = reached;
        while (v != graph_.source) {
            const Vertex u = predecessor[v];
            if (u == v)
                return false;
            if (u != graph_.source) {
                auto found = boost::edge(u, v, g);
                path_edges.push_back(boost::get(boost::edge_index, g, found.first));
            }
            v = u;
        }
        std::reverse(path_edges.begin(), path_edges.end());
        return true;
    }

    // One connection from the net's tree to the terminal, priced afresh. A path that clashes with
    // its own net is barred at the edge that clashed and searched again. Returns the node reached.
    bool join(int net, const Terminal& terminal, std::set<int>& tree, GridNode& reached) {
        auto& paths = routed_.paths[net];
        std::vector<int> path_edges;
        long cost = 0;
        bool ok = false;
        std::string why = "every way is blocked by drawn shapes";
        Prices prices = price(problem_, graph_, drawn_, routed_, fixed_, net, tree);
        for (int attempt = 0; attempt < kSelfClashRetries; ++attempt) {
            if (!connect(net, prices, terminal, path_edges, cost)) {
                if (attempt > 0)
                    why = "each way left a notch or crowded its own contacts";
                break;
            }
            const int bad = self_clash(graph_, drawn_, routed_, path_edges, net);
            if (bad < 0) {
                ok = true;
                break;
            }
            for (int e : graph_.geo_edges[graph_.geo_of[bad]])
                prices.allowed[e] = 0;
            why = "each of " + std::to_string(kSelfClashRetries) + " ways left a notch or crowded its own contacts";
        }
        if (!ok) {
            result_.log.push_back("net " + problem_.nets[net] + ": no path to " + terminal.what + " (" + why + ")");
            return false;
        }

        // the path joins the tree
        result_.cost += cost;
        for (int e : path_edges) {
            for (const auto& shape : edge_shapes(graph_, e, net))
                routed_.shapes[net].push_back(shape);
            const EdgeInfo& info = graph_.edges[e];
            for (Vertex v : {info.a, info.b}) {
                if (!tree.count(graph_.key_of(v))) {
                    tree.insert(graph_.key_of(v));
                    paths.push_back(graph_.step(v));
                }
            }
        }
        reached = path_edges.empty() ? terminal.nodes.front() : graph_.step(graph_.edges[path_edges.back()].b).node;
        if (!terminal.alternatives)
            for (const auto& node : terminal.nodes) {
                const int v = graph_.key(li, node.i, node.j);
                if (!tree.count(v)) {
                    tree.insert(v);
                    paths.push_back(RouteStep{li, node});
                }
            }
        return true;
    }

    // other nets' routed shapes and access points that a via at the node would come near
    int crowding(int net, const GridNode& node) const {
        int count = 0;
        for (const auto& keep : access_keepout(node, net))
            for (std::size_t other = 0; other < routed_.shapes.size(); ++other) {
                if (int(other) == net)
                    continue;
                for (const auto* list : {&routed_.shapes[other], &routed_.keepout[other]})
                    for (const auto& shape : *list)
                        count += clash(keep, shape) ? 1 : 0;
            }
        return count;
    }

    // a via at the node would come near another pin's access point
    bool claimed(int net, const GridNode& node) const {
        for (const auto& keep : access_keepout(node, net))
            for (std::size_t other = 0; other < routed_.keepout.size(); ++other)
                for (const auto& theirs : routed_.keepout[other])
                    if (int(other) != net && clash(keep, theirs))
                        return true;
        return false;
    }

    // A pin is joined last: the tree's li1 must hold two access nodes that no other pin has
    // claimed, and the two that crowd other nets least are kept clear of their metal.
    bool join_pin(int net, const Terminal& pin, std::set<int>& tree) {
        std::vector<GridNode> held;
        for (const auto& node : pin.nodes)
            if (tree.count(graph_.key(li, node.i, node.j)) && !claimed(net, node))
                held.push_back(node);
        while (held.size() < 2) {
            Terminal rest = pin;
            rest.nodes.clear();
            for (const auto& node : pin.nodes)
                if (!tree.count(graph_.key(li, node.i, node.j)) && !claimed(net, node))
                    rest.nodes.push_back(node);
            GridNode reached;
            if (rest.nodes.empty()) {
                result_.log.push_back("net " + problem_.nets[net] + ": no free access node for " + pin.what);
                return false;
            }
            if (!join(net, rest, tree, reached))
                return false;
            held.push_back(reached);
        }
        std::stable_sort(held.begin(), held.end(), [&](const GridNode& a, const GridNode& b) {
            return crowding(net, a) < crowding(net, b);
        });
        held.resize(2);
        routed_.access[net] = held;
        for (const auto& node : held)
            for (const auto& shape : access_keepout(node, net))
                routed_.keepout[net].push_back(shape);
        return true;
    }

    bool route_net(int net) {
        const auto& terminals = problem_.terminals[net];
        auto& paths = routed_.paths[net];
        // grow from a pad, so that a set of alternatives is free to pick its nearest node
        std::size_t seed = 0;
        while (seed < terminals.size() && terminals[seed].alternatives)
            ++seed;
        if (seed == terminals.size())
            seed = 0;
        std::set<int> tree;
        paths.clear();
        for (const auto& node : terminals[seed].nodes) {
            tree.insert(graph_.key(li, node.i, node.j));
            paths.push_back(RouteStep{li, node});
            if (terminals[seed].alternatives)
                break;
        }

        std::vector<bool> joined(terminals.size(), false);
        joined[seed] = true;
        const Terminal* pin = nullptr;
        for (std::size_t t = 0; t < terminals.size(); ++t)
            if (terminals[t].pin) {
                pin = &terminals[t];
                joined[t] = true;
            }
        for (;;) {
            // nearest terminal first, ties by listed order
            int next = -1;
            long best = LONG_MAX;
            for (std::size_t t = 0; t < terminals.size(); ++t) {
                if (joined[t])
                    continue;
                long d = LONG_MAX;
                for (const auto& node : terminals[t].nodes)
                    for (int k : tree) {
                        const int index = k % graph_.plane;
                        const int i = index / graph_.rows + 1;
                        const int j = index % graph_.rows + 1;
                        d = std::min<long>(d, std::abs(i - node.i) + std::abs(j - node.j));
                    }
                if (d < best) {
                    best = d;
                    next = int(t);
                }
            }
            if (next < 0)
                break;
            const Terminal& terminal = terminals[next];
            bool already = false;
            for (const auto& node : terminal.nodes)
                already = already || tree.count(graph_.key(li, node.i, node.j));
            joined[next] = true;
            GridNode reached;
            if (!already && !join(net, terminal, tree, reached))
                return false;
        }
        // wires on single nodes (a lone terminal node joined by nothing else) need no shape
        return !pin || join_pin(net, *pin, tree);
    }

    // nets whose routed shapes clash with another net's routed shapes or pin access points
    std::vector<int> conflicts() {
        const auto& owned = routed_.shapes;
        const auto& kept = routed_.keepout;
        std::set<int> bad;
        for (std::size_t a = 0; a < owned.size(); ++a)
            for (std::size_t b = 0; b < owned.size(); ++b) {
                if (a == b)
                    continue;
                if (a < b)
                    for (const auto& sa : owned[a])
                        for (const auto& sb : owned[b])
                            if (clash(sa, sb)) {
                                bad.insert(int(a));
                                bad.insert(int(b));
                                mark_history(sa);
                                mark_history(sb);
                            }
                for (const auto& keep : kept[a]) {
                    for (const auto& sb : owned[b])
                        if (clash(keep, sb)) {
                            bad.insert(int(a));
                            bad.insert(int(b));
                            mark_history(sb);
                        }
                    if (a < b)
                        for (const auto& other : kept[b])
                            if (clash(keep, other)) {
                                bad.insert(int(a));
                                bad.insert(int(b));
                            }
                }
            }
        return std::vector<int>(bad.begin(), bad.end());
    }

    void mark_history(const Shape& shape) {
        for (std::size_t g = 0; g < graph_.geo_edges.size(); ++g)
            for (const auto& mine : edge_shapes(graph_, graph_.geo_edges[g].front(), -1))
                if (mine.layer == shape.layer && mine.rect.overlaps(shape.rect)) {
                    ++routed_.history[g];
                    break;
                }
    }
};

}  // namespace

void route_nets(const RouteProblem& problem, const RouteLimits& limits, const RouteGraph& graph,
                const DrawnShapes& drawn, RoutedNets& routed, RouteResult& result) {
    Search(problem, limits, graph, drawn, routed, result).run();
}

}  // namespace windo
