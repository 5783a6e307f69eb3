#include "route_notch.hpp"

#include <functional>

#include "clearance.hpp"

namespace windo {

namespace {

bool bounds(const std::vector<Shape>& shapes, Layer layer, Rect& box) {
    bool any = false;
    for (const auto& shape : shapes)
        if (shape.layer == layer) {
            box = any ? box.unite(shape.rect) : shape.rect;
            any = true;
        }
    return any;
}

// a net's routed and drawn conductors on one layer that reach into a window
std::vector<Rect> own_material(const DrawnShapes& drawn, const RoutedNets& routed, int net, Layer layer,
                               const Rect& window) {
    std::vector<Rect> material;
    for (const auto& shape : routed.shapes[net])
        if (shape.layer == layer && shape.rect.overlaps(window))
            material.push_back(shape.rect);
    for (const Shape* shape : drawn.own[net])
        if (shape->layer == layer && shape->rect.overlaps(window))
            material.push_back(shape->rect);
    return material;
}

}  // namespace

bool leaves_notch(const RouteGraph& graph, const DrawnShapes& drawn, const RoutedNets& routed, int e, Vertex tail,
                  const std::vector<Vertex>& predecessor, const std::vector<const Shape*>& near, int net) {
    std::vector<Shape> mine = edge_shapes(graph, e, net);
    std::vector<Shape> cover = mine;
    Vertex v = tail;
    for (int step = 0; step < 2 && v != graph.source && predecessor[v] != v && predecessor[v] != graph.source; ++step) {
        const auto found = boost::edge(predecessor[v], v, graph.graph);
        if (!found.second)
            break;
        for (const auto& shape : edge_shapes(graph, boost::get(boost::edge_index, graph.graph, found.first), net))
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
            for (const Shape* other : drawn.own[net])
                if (other->layer == shape.layer && other->rect.touches(region))
                    by.push_back(other->rect);
            for (const auto& other : routed.shapes[net])
                if (other.layer == shape.layer && other.rect.touches(region))
                    by.push_back(other.rect);
            if (!covered(region, by))
                return true;
        }
    }
    return false;
}

int self_clash(const RouteGraph& graph, const DrawnShapes& drawn, const RoutedNets& routed,
               const std::vector<int>& path_edges, int net) {
    std::vector<Shape> mine;
    std::vector<int> edge_of;
    for (int e : path_edges)
        for (const auto& shape : edge_shapes(graph, e, net)) {
            mine.push_back(shape);
            edge_of.push_back(e);
        }
    std::vector<const Shape*> before;
    for (const auto& shape : routed.shapes[net])
        before.push_back(&shape);
    for (const Shape* shape : drawn.own[net])
        before.push_back(shape);

    // cuts
    for (std::size_t b = 0; b < mine.size(); ++b) {
        if (!is_cut(mine[b].layer))
            continue;
        // of two cuts of the path that come too near, the earlier is barred, because the later
        // may be the only way down onto the terminal
        for (std::size_t a = 0; a < b; ++a)
            if (clash(mine[b], mine[a]))
                return edge_of[a];
        for (const Shape* other : before)
            if (clash(mine[b], *other))
                return edge_of[b];
    }

    // Pieces of one net that do not touch through their own layer are separate shapes to
    // DRC and keep the full spacing, corners included, like two nets.
    for (Layer layer : {Layer::locali, Layer::metal1}) {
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
    Rect reach;
    if (bounds(mine, Layer::locali, reach)) {
        const int gap = spacing(Layer::locali);
        const Rect window = reach.grown(3 * gap);
        std::vector<Rect> material = own_material(drawn, routed, net, Layer::locali, window);
        for (const auto& shape : mine)
            if (shape.layer == Layer::locali)
                material.push_back(shape.rect);
        const Rect notch = find_notch(material, window, gap);
        if (!notch.empty())
            for (std::size_t b = mine.size(); b-- > 0;)
                if (mine[b].layer == Layer::locali && within(mine[b].rect, notch, gap))
                    return edge_of[b];
    }
    return -1;
}

void fill_metal_notches(const RouteProblem& problem, const DrawnShapes& drawn, RoutedNets& routed,
                        const std::vector<std::string>& log) {
    auto& owned = routed.shapes;
    for (std::size_t n = 0; n < owned.size(); ++n)
        for (Layer layer : {Layer::metal1}) {
            Rect box;
            if (!bounds(owned[n], layer, box))
                continue;
            const int gap = spacing(layer);
            const Rect window = box.grown(3 * gap);
            for (const auto& rect : notch_fill(own_material(drawn, routed, int(n), layer, window), window, gap)) {
                const Shape fill{layer, rect, int(n)};
                for (std::size_t other = 0; other < owned.size(); ++other)
                    for (const auto& shape : owned[other])
                        if (int(other) != int(n) && clash(fill, shape))
                            throw RouteError("router: filling a notch of " + problem.nets[n] + " comes near " +
                                                 problem.nets[other],
                                             {problem.nets[n]}, log);
                for (const auto& shape : drawn.by_layer[int(layer)])
                    if (shape.net != int(n) && clash(fill, shape))
                        throw RouteError("router: filling a notch of " + problem.nets[n] + " comes near " +
                                             problem.nets[shape.net],
                                         {problem.nets[n]}, log);
                for (std::size_t other = 0; other < routed.keepout.size(); ++other)
                    for (const auto& keep : routed.keepout[other])
                        if (int(other) != int(n) && clash(fill, keep))
                            throw RouteError("router: filling a notch of " + problem.nets[n] +
                                                 " comes near a pin access point of " + problem.nets[other],
                                             {problem.nets[n]}, log);
                owned[n].push_back(fill);
            }
        }
}

}  // namespace windo
