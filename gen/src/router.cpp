#include "router.hpp"

#include <algorithm>
#include <climits>
#include <functional>
#include <map>
#include <set>
#include <tuple>
#include <sstream>

#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/astar_search.hpp>
#include <boost/graph/filtered_graph.hpp>
#include <boost/property_map/function_property_map.hpp>

#include "rules.hpp"

namespace windo {

using namespace rules;

RouteLimits default_limits() { return RouteLimits{kRipUpPasses, kExpansionCap}; }

namespace {

using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::directedS, boost::no_property,
                                    boost::property<boost::edge_index_t, int>>;
using Vertex = boost::graph_traits<Graph>::vertex_descriptor;
using Edge = boost::graph_traits<Graph>::edge_descriptor;

enum class EdgeKind { wire, via, source };

struct EdgeInfo {
    EdgeKind kind;
    int layer;       // wire: its layer; via: the lower layer
    Vertex a, b;
};

struct Found {
    Vertex vertex;
};
struct OutOfExpansions {};

constexpr long kBlocked = LONG_MAX / 4;

Layer drawn_layer(int layer) {
    return layer == li ? Layer::locali : layer == m1 ? Layer::metal1 : Layer::metal2;
}

int wire_width(int layer) { return layer == li ? kLiWidth : layer == m1 ? kMet1Width : kMet2Width; }

int spacing(Layer layer) {
    switch (layer) {
    case Layer::locali: return kLiSpacing;
    case Layer::metal1: return kMet1Spacing;
    case Layer::metal2: return kMet2Spacing;
    case Layer::viali: return kMconSpacing;
    case Layer::via1: return kVia1DrawnSpacing;
    default: return 0;
    }
}

bool is_cut(Layer layer) { return layer == Layer::viali || layer == Layer::via1; }

bool is_contact(Layer layer) {
    return is_cut(layer) || layer == Layer::ndiffc || layer == Layer::pdiffc || layer == Layer::polycont;
}

class Router {
public:
    Router(const RouteProblem& problem, const RouteLimits& limits) : problem_(problem), limits_(limits) {}

    RouteResult run() {
        validate();
        build_graph();
        owned_.assign(problem_.nets.size(), {});
        for (const auto& shape : problem_.fixed)
            if (shape.net >= 0)
                fixed_by_layer_[int(shape.layer)].push_back(shape);
        fixed_own_.assign(problem_.nets.size(), {});
        for (const auto& list : fixed_by_layer_)
            for (const auto& shape : list)
                if (shape.net < int(problem_.nets.size()))
                    fixed_own_[shape.net].push_back(&shape);
        history_.assign(geo_edges_.size(), 0);
        paths_.assign(problem_.nets.size(), {});

        std::vector<int> queue;
        for (std::size_t n = 0; n < problem_.nets.size(); ++n)
            if (needs_routing(int(n)))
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
                owned_[n].clear();
                paths_[n].clear();
                if (!route_net(n))
                    failed.push_back(problem_.nets[n]);
            }
            if (!failed.empty()) {
                std::string why;
                for (const auto& line : result_.log)
                    if (line.rfind("net ", 0) == 0)
                        why += "; " + line;
                throw RouteError("router: no path for " + join(failed) + why, failed, result_.log);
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
            throw RouteError("router: " + join(names) + " still in conflict after " +
                                 std::to_string(limits_.passes) + " passes",
                             names, result_.log);
        }
        fill_metal_notches();
        for (std::size_t n = 0; n < problem_.nets.size(); ++n) {
            for (const auto& shape : owned_[n])
                result_.shapes.push_back(shape);
            result_.nodes.push_back(paths_[n]);
        }
        return result_;
    }

private:
    const RouteProblem& problem_;
    RouteLimits limits_;
    Graph graph_;
    std::vector<EdgeInfo> edges_;
    Vertex source_ = 0;
    int plane_ = 0;
    std::vector<std::vector<Shape>> owned_;          // routed shapes per net
    std::vector<Shape> fixed_by_layer_[int(Layer::count)];
    std::vector<std::vector<const Shape*>> fixed_own_;   // each net's drawn conductors
    std::vector<long> history_;               // per geometry
    std::vector<int> geo_of_;                 // an edge's geometry, -1 for the source's edges
    std::vector<std::vector<int>> geo_edges_; // the edges of each geometry (layer states, directions)
    std::vector<std::vector<RouteStep>> paths_;
    RouteResult result_;

    static std::string join(const std::vector<std::string>& names) {
        std::string text;
        for (const auto& name : names)
            text += (text.empty() ? "" : ", ") + name;
        return text;
    }

    void validate() const {
        if (problem_.columns < 1 || problem_.rows < 1)
            throw RouteError("router: empty grid", {});
        if (problem_.terminals.size() != problem_.nets.size())
            throw RouteError("router: terminals and nets disagree", {});
        for (std::size_t n = 0; n < problem_.nets.size(); ++n)
            for (const auto& terminal : problem_.terminals[n]) {
                if (terminal.nodes.empty())
                    throw RouteError("router: net " + problem_.nets[n] + " has a terminal with no node (" +
                                         terminal.what + ")",
                                     {problem_.nets[n]});
                for (const auto& node : terminal.nodes)
                    if (node.i < 1 || node.i > problem_.columns || node.j < 1 || node.j > problem_.rows)
                        throw RouteError("router: net " + problem_.nets[n] + " has a terminal outside the grid at (" +
                                             std::to_string(node.i) + ", " + std::to_string(node.j) + ") (" +
                                             terminal.what + ")",
                                         {problem_.nets[n]});
            }
    }

    bool needs_routing(int n) const { return problem_.terminals[n].size() > 1; }

    // A metal vertex also counts the steps taken since the last via, up to kViaRun, and a via
    // down is only offered once the run is full. This keeps two cuts of one path apart.
    static constexpr int kViaRun = 3;
    static constexpr int kStates = kViaRun + 1;

    int key(int layer, int i, int j) const { return layer * plane_ + (i - 1) * problem_.rows + (j - 1); }
    Vertex vertex(int layer, int i, int j, int run = kViaRun) const {
        const int index = (i - 1) * problem_.rows + (j - 1);
        if (layer == li)
            return Vertex(index);
        return Vertex(plane_ + (layer - 1) * kStates * plane_ + run * plane_ + index);
    }
    RouteStep step(Vertex v) const {
        int rest = int(v);
        int layer = li;
        if (rest >= plane_) {
            rest -= plane_;
            layer = 1 + rest / (kStates * plane_);
            rest %= plane_;
        }
        return RouteStep{layer, GridNode{rest / problem_.rows + 1, rest % problem_.rows + 1}};
    }
    int key_of(Vertex v) const {
        const RouteStep s = step(v);
        return key(s.layer, s.node.i, s.node.j);
    }
    int x_of(const GridNode& node) const { return node.i * kRoutePitchX; }
    int y_of(const GridNode& node) const { return node.j * kRoutePitchY; }

    // edges that differ only in direction or in a metal's run count share one geometry
    void add_edge(Vertex a, Vertex b, EdgeKind kind, int layer) {
        const int e = int(edges_.size());
        boost::add_edge(a, b, e, graph_);
        edges_.push_back(EdgeInfo{kind, layer, a, b});
        int geo = -1;
        if (kind != EdgeKind::source) {
            const auto shape_key = std::make_tuple(int(kind), layer, std::min(key_of(a), key_of(b)), std::max(key_of(a), key_of(b)));
            const auto found = geo_index_.find(shape_key);
            if (found == geo_index_.end()) {
                geo = int(geo_edges_.size());
                geo_index_.emplace(shape_key, geo);
                geo_edges_.emplace_back();
            } else {
                geo = found->second;
            }
            geo_edges_[geo].push_back(e);
        }
        geo_of_.push_back(geo);
    }
    std::map<std::tuple<int, int, int, int>, int> geo_index_;

    void build_graph() {
        plane_ = problem_.columns * problem_.rows;
        const int count = plane_ + (route_layers - 1) * kStates * plane_;
        graph_ = Graph(count + 1);
        source_ = Vertex(count);
        auto both = [&](Vertex a, Vertex b, EdgeKind kind, int layer) {
            add_edge(a, b, kind, layer);
            add_edge(b, a, kind, layer);
        };
        for (int i = 1; i <= problem_.columns; ++i)
            for (int j = 1; j <= problem_.rows; ++j) {
                if (i < problem_.columns)
                    both(vertex(li, i, j), vertex(li, i + 1, j), EdgeKind::wire, li);
                if (j < problem_.rows)
                    both(vertex(li, i, j), vertex(li, i, j + 1), EdgeKind::wire, li);
                for (int layer = m1; layer < route_layers; ++layer)
                    for (int run = 0; run < kStates; ++run) {
                        const int next = std::min(run + 1, kViaRun);
                        if (i < problem_.columns) {
                            add_edge(vertex(layer, i, j, run), vertex(layer, i + 1, j, next), EdgeKind::wire, layer);
                            add_edge(vertex(layer, i + 1, j, run), vertex(layer, i, j, next), EdgeKind::wire, layer);
                        }
                        if (j < problem_.rows) {
                            add_edge(vertex(layer, i, j, run), vertex(layer, i, j + 1, next), EdgeKind::wire, layer);
                            add_edge(vertex(layer, i, j + 1, run), vertex(layer, i, j, next), EdgeKind::wire, layer);
                        }
                    }
                // up starts a fresh run; down needs a full one
                add_edge(vertex(li, i, j), vertex(m1, i, j, 0), EdgeKind::via, li);
                add_edge(vertex(m1, i, j, kViaRun), vertex(li, i, j), EdgeKind::via, li);
                add_edge(vertex(m1, i, j, kViaRun), vertex(m2, i, j, 0), EdgeKind::via, m1);
                add_edge(vertex(m2, i, j, kViaRun), vertex(m1, i, j, 0), EdgeKind::via, m1);
            }
        for (int i = 1; i <= problem_.columns; ++i)
            for (int j = 1; j <= problem_.rows; ++j)
                for (int layer = li; layer < route_layers; ++layer)
                    add_edge(source_, vertex(layer, i, j), EdgeKind::source, layer);
    }

    Rect node_square(int layer, const GridNode& node) const {
        const int w = wire_width(layer);
        return Rect::centred(x_of(node), y_of(node), w, w);
    }

    std::vector<Shape> edge_shapes(int e, int net) const {
        const EdgeInfo& info = edges_[e];
        std::vector<Shape> shapes;
        if (info.kind == EdgeKind::wire) {
            const RouteStep a = step(info.a);
            const RouteStep b = step(info.b);
            const Rect rect = node_square(info.layer, a.node).unite(node_square(info.layer, b.node));
            shapes.push_back(Shape{drawn_layer(info.layer), rect, net});
        } else if (info.kind == EdgeKind::via) {
            const RouteStep a = step(info.a);
            const int x = x_of(a.node);
            const int y = y_of(a.node);
            if (info.layer == li) {
                shapes.push_back(Shape{Layer::viali, Rect::centred(x, y, kMcon, kMcon), net});
                shapes.push_back(Shape{Layer::locali, node_square(li, a.node), net});
                const int pad = kMcon + 2 * kMet1EncloseMconOneWay;
                shapes.push_back(Shape{Layer::metal1, Rect::centred(x, y, pad, pad), net});
            } else {
                shapes.push_back(Shape{Layer::via1, Rect::centred(x, y, kVia1Drawn, kVia1Drawn), net});
                const int pad1 = kVia1Drawn + 2 * kMet1EncloseVia1OneWay;
                const int pad2 = kVia1Drawn + 2 * kMet2EncloseVia1OneWay;
                shapes.push_back(Shape{Layer::metal1, Rect::centred(x, y, pad1, pad1), net});
                shapes.push_back(Shape{Layer::metal2, Rect::centred(x, y, pad2, pad2), net});
            }
        }
        return shapes;
    }

    bool inside_cell(const Shape& shape) const {
        // keep half a spacing from each side, so any neighbour that does the same is clear
        const int margin = spacing(shape.layer) / 2;
        return shape.rect.x0 >= margin && shape.rect.x1 <= problem_.width - margin;
    }

    // a shape against one other shape: cuts keep their spacing from every cut, even of their own net
    static bool clash(const Shape& mine, const Shape& other) {
        // contacts are never stacked, which keeps each one a plain tile in the .mag
        if (mine.layer != other.layer && is_contact(mine.layer) && is_contact(other.layer))
            return mine.rect.overlaps(other.rect);
        if (mine.layer != other.layer)
            return false;
        if (is_cut(mine.layer)) {
            if (mine.rect == other.rect)
                return mine.net != other.net;
            return within(mine.rect, other.rect, spacing(mine.layer));
        }
        // pieces of one net either merge or keep the full spacing, unless more of the net fills the gap
        if (mine.net == other.net)
            return !mine.rect.touches(other.rect) && within(mine.rect, other.rect, spacing(mine.layer));
        return within(mine.rect, other.rect, spacing(mine.layer));
    }


    static bool near(const Shape& mine, const Shape& other) {
        if (mine.layer != other.layer || mine.net == other.net || is_cut(mine.layer))
            return false;
        return within(mine.rect, other.rect, spacing(mine.layer) + kRoutePitchX);
    }

    struct Fixed {
        std::vector<char> blocked;
        std::vector<long> cost;
        std::vector<std::vector<Shape>> shapes;
        std::vector<Rect> reach;    // bounding box of an edge's shapes, grown by the widest halo
        std::vector<std::vector<const Shape*>> near_own;   // own drawn shapes it may leave a notch against
    };
    std::map<int, Fixed> fixed_;

    // what the drawn cell alone does to a net's edges, computed once per net
    const Fixed& fixed_part(int net) {
        auto found = fixed_.find(net);
        if (found != fixed_.end())
            return found->second;
        Fixed part;
        const std::size_t count = geo_edges_.size();
        part.blocked.assign(count, 0);
        part.cost.assign(count, 0);
        part.shapes.assign(count, {});
        part.reach.assign(count, Rect{});
        part.near_own.assign(count, {});
        for (std::size_t e = 0; e < count; ++e) {
            const EdgeInfo& info = edges_[geo_edges_[e].front()];
            if (info.kind == EdgeKind::source)
                continue;
            part.shapes[e] = edge_shapes(geo_edges_[e].front(), net);
            Rect box = part.shapes[e].front().rect;
            long cost = 0;
            bool blocked = false;
            for (const auto& shape : part.shapes[e]) {
                box = box.unite(shape.rect);
                if (!inside_cell(shape))
                    blocked = true;
                std::vector<const Shape*> nearby;
                for (const auto& other : fixed_by_layer_[int(shape.layer)])
                    nearby.push_back(&other);
                if (is_cut(shape.layer))
                    for (Layer contact : {Layer::viali, Layer::via1, Layer::ndiffc, Layer::pdiffc, Layer::polycont})
                        if (contact != shape.layer)
                            for (const auto& other : fixed_by_layer_[int(contact)])
                                nearby.push_back(&other);
                for (const Shape* fixed : nearby) {
                    const Shape& other = *fixed;
                    if (clash(shape, other)) {
                        if (other.net == net && !is_cut(shape.layer)) {
                            if (shape.layer == Layer::locali)
                                part.near_own[e].push_back(fixed);
                        }
                        else
                            blocked = true;
                    } else if (near(shape, other)) {
                        cost += kCostNearOtherNet;
                    }
                }
            }
            if (info.kind == EdgeKind::wire)
                cost += info.layer == li ? kCostLiStep : info.layer == m1 ? kCostMet1Step + kCostMet1InCell : kCostMet2Step;
            else
                cost += info.layer == li ? kCostMcon : kCostVia1;
            part.blocked[e] = blocked;
            part.cost[e] = cost;
            part.reach[e] = box.grown(kMconSpacing + kRoutePitchX);
        }
        return fixed_.emplace(net, std::move(part)).first->second;
    }

    // fixed shapes block; routed shapes of other nets cost
    struct Prices {
        std::vector<long> weight;
        std::vector<char> allowed;
        std::vector<std::vector<const Shape*>> near_own;
    };

    void price(int net, const std::set<int>& tree, Prices& prices) {
        const Fixed& part = fixed_part(net);
        const std::size_t count = geo_edges_.size();
        std::vector<long> weight(count, 0);
        std::vector<char> allowed(count, 0);
        std::vector<std::vector<const Shape*>> near_own = part.near_own;

        // routed shapes in buckets of one site, so each edge looks only at its neighbourhood
        const int bucket = kSiteWidth;
        const int across = problem_.width / bucket + 3;
        const int down = problem_.height / bucket + 3;
        std::vector<std::vector<const Shape*>> buckets(std::size_t(across) * down);
        auto cell_of = [&](int x, int y) {
            const int i = std::clamp(x / bucket + 1, 0, across - 1);
            const int j = std::clamp(y / bucket + 1, 0, down - 1);
            return std::make_pair(i, j);
        };
        for (std::size_t n = 0; n < owned_.size(); ++n)
            for (const auto& other : owned_[n]) {
                const auto [i0, j0] = cell_of(other.rect.x0, other.rect.y0);
                const auto [i1, j1] = cell_of(other.rect.x1, other.rect.y1);
                for (int i = i0; i <= i1; ++i)
                    for (int j = j0; j <= j1; ++j)
                        buckets[std::size_t(j) * across + i].push_back(&other);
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
                        if (reach.overlaps(other->rect) &&
                            std::find(nearby.begin(), nearby.end(), other) == nearby.end())
                            nearby.push_back(other);
            long cost = part.cost[g];
            bool blocked = false;
            for (const Shape* other : nearby) {
                for (const auto& shape : part.shapes[g]) {
                    if (clash(shape, *other)) {
                        if (other->net != net)
                            cost += kCostConflict + history_[g] * kCostHistory;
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

        prices.weight.assign(edges_.size(), 0);
        prices.allowed.assign(edges_.size(), 0);
        prices.near_own.assign(edges_.size(), {});
        for (std::size_t e = 0; e < edges_.size(); ++e) {
            const int g = geo_of_[e];
            if (g < 0) {
                prices.allowed[e] = tree.count(key_of(edges_[e].b)) ? 1 : 0;
                continue;
            }
            prices.weight[e] = weight[g];
            prices.allowed[e] = allowed[g];
            if (!near_own[g].empty())
                prices.near_own[e] = near_own[g];
        }
    }

    struct EdgeFilter {
        const std::vector<char>* allowed = nullptr;
        const Graph* graph = nullptr;
        bool operator()(const Edge& e) const { return (*allowed)[boost::get(boost::edge_index, *graph, e)] != 0; }
    };

    class Heuristic : public boost::astar_heuristic<Graph, long> {
    public:
        Heuristic(const Router* router, const std::vector<GridNode>* targets) : router_(router), targets_(targets) {}
        long operator()(Vertex v) const {
            if (v == router_->source_)
                return 0;
            const RouteStep s = router_->step(v);
            long best = LONG_MAX;
            for (const auto& t : *targets_) {
                const long d = std::abs(t.i - s.node.i) + std::abs(t.j - s.node.j);
                best = std::min(best, d);
            }
            return best * kCostLiStep + (s.layer > li ? kCostMcon : 0);
        }

    private:
        const Router* router_;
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

    bool leaves_notch(int e, Vertex tail, const std::vector<Vertex>& predecessor, const std::vector<const Shape*>& near,
                      int net) const {
        std::vector<Shape> mine = edge_shapes(e, net);
        std::vector<Shape> cover = mine;
        Vertex v = tail;
        for (int step = 0; step < 2 && v != source_ && predecessor[v] != v && predecessor[v] != source_; ++step) {
            const auto found = boost::edge(predecessor[v], v, graph_);
            if (!found.second)
                break;
            for (const auto& shape : edge_shapes(boost::get(boost::edge_index, graph_, found.first), net))
                cover.push_back(shape);
            v = predecessor[v];
        }
        for (const auto& shape : mine) {
            for (const Shape* piece : near) {
                if (!clash(shape, *piece))
                    continue;
                const Rect region = gap_region(shape.rect, piece->rect);
                std::vector<Rect> by;
                for (const auto& c : cover)
                    if (c.layer == shape.layer && c.rect.touches(region))
                        by.push_back(c.rect);
                for (const Shape* other : fixed_own_[net])
                    if (other->layer == shape.layer && other->rect.touches(region))
                        by.push_back(other->rect);
                for (const auto& other : owned_[net])
                    if (other.layer == shape.layer && other.rect.touches(region))
                        by.push_back(other.rect);
                if (!covered(region, by))
                    return true;
            }
        }
        return false;
    }

    // one A* search from the net's tree to any node of one terminal; returns the edges taken
    bool connect(int net, const Prices& prices, const Terminal& terminal, std::vector<int>& path_edges, long& path_cost) {
        const auto& weight = prices.weight;
        const auto& near_own = prices.near_own;

        // a pin site has no pad, so a via straight onto it would leave too little li1 (li.6)
        std::vector<char> allowed = prices.allowed;
        if (terminal.alternatives)
            for (const auto& node : terminal.nodes) {
                const Vertex target = vertex(li, node.i, node.j);
                for (int run = 0; run < kStates; ++run)
                    for (auto [out, end] = boost::out_edges(vertex(m1, node.i, node.j, run), graph_); out != end; ++out)
                        if (boost::target(*out, graph_) == target)
                            allowed[boost::get(boost::edge_index, graph_, *out)] = 0;
            }

        std::vector<char> targets(boost::num_vertices(graph_), 0);
        for (const auto& node : terminal.nodes)
            targets[vertex(li, node.i, node.j)] = 1;

        EdgeFilter filter{&allowed, &graph_};
        boost::filtered_graph<Graph, EdgeFilter> view(graph_, filter);
        std::vector<Vertex> predecessor(boost::num_vertices(graph_));
        std::vector<long> distance(boost::num_vertices(graph_), LONG_MAX / 2);
        std::vector<long> rank(boost::num_vertices(graph_), LONG_MAX / 2);
        // An edge beside the net's own metal costs a notch unless the path that reaches it fills
        // the gap. The predecessor of its tail is final once A* expands that vertex.
        auto weights = boost::make_function_property_map<Edge, long>([&](const Edge& e) {
            const int index = boost::get(boost::edge_index, graph_, e);
            if (near_own[index].empty())
                return weight[index];
            return weight[index] + (leaves_notch(index, boost::source(e, graph_), predecessor, near_own[index], net) ? kCostNotch : 0);
        });
        long expansions = 0;
        Visitor visitor(&targets, &expansions, limits_.expansions);
        Heuristic heuristic(this, &terminal.nodes);
        Vertex reached = source_;
        try {
            boost::astar_search(view, source_, heuristic,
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
        while (v != source_) {
            const Vertex u = predecessor[v];
            if (u == v)
                return false;
            if (u != source_) {
                auto found = boost::edge(u, v, graph_);
                path_edges.push_back(boost::get(boost::edge_index, graph_, found.first));
            }
            v = u;
        }
        std::reverse(path_edges.begin(), path_edges.end());
        return true;
    }

    // an edge of the path that leaves a notch in the net's own material, or a cut too near another
    int self_clash(const std::vector<int>& path_edges, int net) const {
        std::vector<Shape> mine;
        std::vector<int> edge_of;
        for (int e : path_edges)
            for (const auto& shape : edge_shapes(e, net)) {
                mine.push_back(shape);
                edge_of.push_back(e);
            }
        std::vector<const Shape*> before;
        for (const auto& shape : owned_[net])
            before.push_back(&shape);
        for (const auto& list : fixed_by_layer_)
            for (const auto& shape : list)
                if (shape.net == net)
                    before.push_back(&shape);

        for (std::size_t b = 0; b < mine.size(); ++b) {
            if (!is_cut(mine[b].layer))
                continue;
            for (std::size_t a = 0; a < b; ++a)
                if (clash(mine[b], mine[a]))
                    return edge_of[b];
            for (const Shape* other : before)
                if (clash(mine[b], *other))
                    return edge_of[b];
        }

        // Pieces of one net that do not touch through their own layer are separate shapes to
        // DRC and keep the full spacing, corners included, like two nets.
        for (Layer layer : {Layer::locali, Layer::metal1, Layer::metal2}) {
            std::vector<const Shape*> pieces;
            for (const Shape* other : before)
                if (other->layer == layer)
                    pieces.push_back(other);
            const std::size_t first_mine = pieces.size();
            for (const auto& shape : mine)
                if (shape.layer == layer)
                    pieces.push_back(&shape);
            if (pieces.size() == first_mine)
                continue;
            std::vector<std::size_t> parent(pieces.size());
            for (std::size_t k = 0; k < parent.size(); ++k)
                parent[k] = k;
            std::function<std::size_t(std::size_t)> root = [&](std::size_t k) {
                return parent[k] == k ? k : parent[k] = root(parent[k]);
            };
            for (std::size_t a = 0; a < pieces.size(); ++a)
                for (std::size_t b = a + 1; b < pieces.size(); ++b)
                    if (pieces[a]->rect.touches(pieces[b]->rect))
                        parent[root(a)] = root(b);
            for (std::size_t a = first_mine; a < pieces.size(); ++a)
                for (std::size_t b = 0; b < pieces.size(); ++b)
                    if (root(a) != root(b) && within(pieces[a]->rect, pieces[b]->rect, spacing(layer)))
                        for (std::size_t k = 0; k < mine.size(); ++k)
                            if (&mine[k] == pieces[a])
                                return edge_of[k];
        }

        // metal notches are filled after routing; li1 is left as drawn, so it must not notch
        for (Layer layer : {Layer::locali}) {
            Rect reach;
            if (!bounds(mine, layer, reach))
                continue;
            const int gap = spacing(layer);
            const Rect window = reach.grown(3 * gap);
            std::vector<Rect> material = own_material(net, layer, window);
            for (const auto& shape : mine)
                if (shape.layer == layer)
                    material.push_back(shape.rect);
            const Rect notch = find_notch(material, window, gap);
            if (notch.empty())
                continue;
            for (std::size_t b = mine.size(); b-- > 0;)
                if (mine[b].layer == layer && within(mine[b].rect, notch, gap))
                    return edge_of[b];
        }
        return -1;
    }

    bool route_net(int net) {
        const auto& terminals = problem_.terminals[net];
        // grow from a pad, so that a set of alternatives is free to pick its nearest node
        std::size_t seed = 0;
        while (seed < terminals.size() && terminals[seed].alternatives)
            ++seed;
        if (seed == terminals.size())
            seed = 0;
        std::set<int> tree;
        paths_[net].clear();
        for (const auto& node : terminals[seed].nodes) {
            tree.insert(key(li, node.i, node.j));
            paths_[net].push_back(RouteStep{li, node});
            if (terminals[seed].alternatives)
                break;
        }

        std::vector<bool> joined(terminals.size(), false);
        joined[seed] = true;
        for (std::size_t count = 1; count < terminals.size(); ++count) {
            // nearest terminal first, ties by listed order
            int next = -1;
            long best = LONG_MAX;
            for (std::size_t t = 0; t < terminals.size(); ++t) {
                if (joined[t])
                    continue;
                long d = LONG_MAX;
                for (const auto& node : terminals[t].nodes)
                    for (int k : tree) {
                        const int index = k % plane_;
                        const int i = index / problem_.rows + 1;
                        const int j = index % problem_.rows + 1;
                        d = std::min<long>(d, std::abs(i - node.i) + std::abs(j - node.j));
                    }
                if (d < best) {
                    best = d;
                    next = int(t);
                }
            }
            const Terminal& terminal = terminals[next];
            bool already = false;
            for (const auto& node : terminal.nodes)
                already = already || tree.count(key(li, node.i, node.j));
            joined[next] = true;
            if (already)
                continue;

            std::vector<int> path_edges;
            long cost = 0;
            bool ok = false;
            std::string why = "every way is blocked by drawn shapes";
            Prices prices;
            price(net, tree, prices);
            for (int attempt = 0; attempt < kSelfClashRetries; ++attempt) {
                if (!connect(net, prices, terminal, path_edges, cost)) {
                    if (attempt > 0)
                        why = "each way left a notch or crowded its own contacts";
                    break;
                }
                const int bad = self_clash(path_edges, net);
                if (bad < 0) {
                    ok = true;
                    break;
                }
                for (int e : geo_edges_[geo_of_[bad]])
                    prices.allowed[e] = 0;
                why = "each of " + std::to_string(kSelfClashRetries) + " ways left a notch or crowded its own contacts";
            }
            if (!ok) {
                result_.log.push_back("net " + problem_.nets[net] + ": no path to " + terminal.what + " (" + why + ")");
                return false;
            }
            result_.cost += cost;
            for (int e : path_edges) {
                for (const auto& shape : edge_shapes(e, net))
                    owned_[net].push_back(shape);
                const EdgeInfo& info = edges_[e];
                for (Vertex v : {info.a, info.b}) {
                    if (!tree.count(key_of(v))) {
                        tree.insert(key_of(v));
                        paths_[net].push_back(step(v));
                    }
                }
            }
            if (!terminal.alternatives)
                for (const auto& node : terminal.nodes) {
                    const int v = key(li, node.i, node.j);
                    if (!tree.count(v)) {
                        tree.insert(v);
                        paths_[net].push_back(RouteStep{li, node});
                    }
                }
        }
        // wires on single nodes (a lone terminal node joined by nothing else) need no shape
        return true;
    }

    // nets whose routed shapes clash with another net's routed shapes
    std::vector<int> conflicts() {
        std::set<int> bad;
        for (std::size_t a = 0; a < owned_.size(); ++a)
            for (std::size_t b = a + 1; b < owned_.size(); ++b)
                for (const auto& sa : owned_[a])
                    for (const auto& sb : owned_[b])
                        if (clash(sa, sb)) {
                            bad.insert(int(a));
                            bad.insert(int(b));
                            mark_history(sa);
                            mark_history(sb);
                        }
        return std::vector<int>(bad.begin(), bad.end());
    }

    static bool bounds(const std::vector<Shape>& shapes, Layer layer, Rect& box) {
        bool any = false;
        for (const auto& shape : shapes)
            if (shape.layer == layer) {
                box = any ? box.unite(shape.rect) : shape.rect;
                any = true;
            }
        return any;
    }

    // a net's routed and drawn conductors on one layer that reach into a window
    std::vector<Rect> own_material(int net, Layer layer, const Rect& window) const {
        std::vector<Rect> material;
        for (const auto& shape : owned_[net])
            if (shape.layer == layer && shape.rect.overlaps(window))
                material.push_back(shape.rect);
        for (const Shape* shape : fixed_own_[net])
            if (shape->layer == layer && shape->rect.overlaps(window))
                material.push_back(shape->rect);
        return material;
    }

    // Wires are narrower than via landings, so a turn beside a via leaves a slot in its own
    // net's metal. Each is filled, and a fill that would come near another net is an error.
    void fill_metal_notches() {
        for (std::size_t n = 0; n < owned_.size(); ++n)
            for (Layer layer : {Layer::metal1, Layer::metal2}) {
                Rect box;
                if (!bounds(owned_[n], layer, box))
                    continue;
                const int gap = spacing(layer);
                const Rect window = box.grown(3 * gap);
                for (const auto& rect : notch_fill(own_material(int(n), layer, window), window, gap)) {
                    const Shape fill{layer, rect, int(n)};
                    for (std::size_t other = 0; other < owned_.size(); ++other)
                        for (const auto& shape : owned_[other])
                            if (int(other) != int(n) && clash(fill, shape))
                                throw RouteError("router: filling a notch of " + problem_.nets[n] + " comes near " +
                                                     problem_.nets[other],
                                                 {problem_.nets[n]}, result_.log);
                    for (const auto& shape : fixed_by_layer_[int(layer)])
                        if (shape.net != int(n) && clash(fill, shape))
                            throw RouteError("router: filling a notch of " + problem_.nets[n] + " comes near " +
                                                 problem_.nets[shape.net],
                                             {problem_.nets[n]}, result_.log);
                    owned_[n].push_back(fill);
                }
            }
    }

    void mark_history(const Shape& shape) {
        for (std::size_t g = 0; g < geo_edges_.size(); ++g)
            for (const auto& mine : edge_shapes(geo_edges_[g].front(), -1))
                if (mine.layer == shape.layer && mine.rect.overlaps(shape.rect)) {
                    ++history_[g];
                    break;
                }
    }
};

}  // namespace

RouteResult route(const RouteProblem& problem, const RouteLimits& limits) { return Router(problem, limits).run(); }

}  // namespace windo
