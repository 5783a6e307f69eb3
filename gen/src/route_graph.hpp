#pragma once

#include <vector>

#include <boost/graph/adjacency_list.hpp>

#include "router.hpp"

namespace windo {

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

// A metal vertex also counts the steps taken since the last via, up to kViaRun, and a via
// down is only offered once the run is full. This keeps two cuts of one path apart.
constexpr int kViaRun = 3;
constexpr int kStates = kViaRun + 1;

// The routing grid as a directed graph. Edges that differ only in direction or in a metal's run
// count share one geometry, which is what pricing and history count. The source vertex has an
// edge to every node and starts each search from the net's tree. Boost's adjacency_list has no
// move, so the graph is built in place and never copied.
struct RouteGraph {
    RouteGraph(int columns, int rows);
    RouteGraph(const RouteGraph&) = delete;
    RouteGraph& operator=(const RouteGraph&) = delete;

    int columns = 0;
    int rows = 0;
    int plane = 0;                           // nodes per layer
    Graph graph;
    std::vector<EdgeInfo> edges;             // by edge index
    Vertex source = 0;
    std::vector<int> geo_of;                 // an edge's geometry, -1 for the source's edges
    std::vector<std::vector<int>> geo_edges; // the edges of each geometry

    // one number per layer and node, whatever the run
    int key(int layer, int i, int j) const { return layer * plane + (i - 1) * rows + (j - 1); }
    int key_of(Vertex v) const {
        const RouteStep s = step(v);
        return key(s.layer, s.node.i, s.node.j);
    }
    Vertex vertex(int layer, int i, int j, int run = kViaRun) const {
        const int index = (i - 1) * rows + (j - 1);
        if (layer == li)
            return Vertex(index);
        return Vertex(plane + (layer - 1) * kStates * plane + run * plane + index);
    }
    RouteStep step(Vertex v) const {
        int rest = int(v);
        int layer = li;
        if (rest >= plane) {
            rest -= plane;
            layer = 1 + rest / (kStates * plane);
            rest %= plane;
        }
        return RouteStep{layer, GridNode{rest / rows + 1, rest % rows + 1}};
    }
};

// the wire, or the cut with its landings, that an edge draws for a net
std::vector<Shape> edge_shapes(const RouteGraph& graph, int e, int net);

}  // namespace windo
