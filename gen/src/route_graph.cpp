#include "route_graph.hpp"

#include <algorithm>
#include <map>
#include <tuple>

#include "rules.hpp"

namespace windo {

using namespace rules;

namespace {

Layer drawn_layer(int layer) { return layer == li ? Layer::locali : Layer::metal1; }

int wire_width(int layer) { return layer == li ? kLiWidth : kMet1Width; }

Rect node_square(int layer, const GridNode& node) {
    const int w = wire_width(layer);
    return Rect::centred(node.i * kRoutePitchX, node.j * kRoutePitchY, w, w);
}

}  // namespace

RouteGraph::RouteGraph(int column_count, int row_count)
    : columns(column_count), rows(row_count), plane(column_count * row_count) {
    std::map<std::tuple<int, int, int, int>, int> geo_index;
    auto add = [&](Vertex a, Vertex b, EdgeKind kind, int layer) {
        const int e = int(edges.size());
        boost::add_edge(a, b, e, graph);
        edges.push_back(EdgeInfo{kind, layer, a, b});
        int geo = -1;
        if (kind != EdgeKind::source) {
            const int ka = key_of(a);
            const int kb = key_of(b);
            const auto shape_key = std::make_tuple(int(kind), layer, std::min(ka, kb), std::max(ka, kb));
            const auto found = geo_index.find(shape_key);
            if (found == geo_index.end()) {
                geo = int(geo_edges.size());
                geo_index.emplace(shape_key, geo);
                geo_edges.emplace_back();
            } else {
                geo = found->second;
            }
            geo_edges[geo].push_back(e);
        }
        geo_of.push_back(geo);
    };
    auto both = [&](Vertex a, Vertex b, EdgeKind kind, int layer) {
        add(a, b, kind, layer);
        add(b, a, kind, layer);
    };

    const int count = plane + (route_layers - 1) * kStates * plane;
    graph = Graph(count + 1);
    source = Vertex(count);
    for (int i = 1; i <= columns; ++i)
        for (int j = 1; j <= rows; ++j) {
            if (i < columns)
                both(vertex(li, i, j), vertex(li, i + 1, j), EdgeKind::wire, li);
            if (j < rows)
                both(vertex(li, i, j), vertex(li, i, j + 1), EdgeKind::wire, li);
            for (int layer = m1; layer < route_layers; ++layer)
                for (int run = 0; run < kStates; ++run) {
                    const int next = std::min(run + 1, kViaRun);
                    if (i < columns) {
                        add(vertex(layer, i, j, run), vertex(layer, i + 1, j, next), EdgeKind::wire, layer);
                        add(vertex(layer, i + 1, j, run), vertex(layer, i, j, next), EdgeKind::wire, layer);
                    }
                    if (j < rows) {
                        add(vertex(layer, i, j, run), vertex(layer, i, j + 1, next), EdgeKind::wire, layer);
                        add(vertex(layer, i, j + 1, run), vertex(layer, i, j, next), EdgeKind::wire, layer);
                    }
                }
            // up starts a fresh run; down needs a full one
            add(vertex(li, i, j), vertex(m1, i, j, 0), EdgeKind::via, li);
            add(vertex(m1, i, j, kViaRun), vertex(li, i, j), EdgeKind::via, li);
        }
    for (int i = 1; i <= columns; ++i)
        for (int j = 1; j <= rows; ++j)
            for (int layer = li; layer < route_layers; ++layer)
                add(source, vertex(layer, i, j), EdgeKind::source, layer);
}

std::vector<Shape> edge_shapes(const RouteGraph& graph, int e, int net) {
    const EdgeInfo& info = graph.edges[e];
    std::vector<Shape> shapes;
    if (info.kind == EdgeKind::wire) {
        const RouteStep a = graph.step(info.a);
        const RouteStep b = graph.step(info.b);
        const Rect rect = node_square(info.layer, a.node).unite(node_square(info.layer, b.node));
        shapes.push_back(Shape{drawn_layer(info.layer), rect, net});
    } else if (info.kind == EdgeKind::via) {
        const RouteStep a = graph.step(info.a);
        const int x = a.node.i * kRoutePitchX;
        const int y = a.node.j * kRoutePitchY;
        shapes.push_back(Shape{Layer::viali, Rect::centred(x, y, kMcon, kMcon), net});
        shapes.push_back(Shape{Layer::locali, node_square(li, a.node), net});
        // wide across and short along the rows, as the kit's L1M1 via, so met1 on the next
        // track above or below keeps its spacing
        shapes.push_back(Shape{Layer::metal1,
                               Rect::centred(x, y, kMcon + 2 * kMet1EncloseMconOneWay, kMcon + 2 * kMet1EncloseMcon),
                               net});
    }
    return shapes;
}

}  // namespace windo
