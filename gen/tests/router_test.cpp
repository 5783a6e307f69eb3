#define BOOST_TEST_MODULE router
#include <boost/test/included/unit_test.hpp>

#include <algorithm>

#include "clearance.hpp"
#include "pins.hpp"
#include "route_graph.hpp"
#include "router.hpp"
#include "rules.hpp"
#include "walls.hpp"

using namespace windo;
using namespace windo::rules;

namespace {

RouteProblem grid(int columns, int rows) {
    RouteProblem problem;
    problem.columns = columns;
    problem.rows = rows;
    problem.width = (columns + 1) * kRoutePitchX;
    problem.height = (rows + 1) * kRoutePitchY;
    return problem;
}

Rect node_box(int i, int j, int w) { return Rect::centred(i * kRoutePitchX, j * kRoutePitchY, w, w); }

Terminal at(std::vector<GridNode> nodes, const std::string& what) { return Terminal{std::move(nodes), what}; }

// a wall of another net's li1 at column 4, rows 3 and 4; the finish is either beside the start's row
// (ten steps round the top of the wall) or in the bottom row (nine steps below it)
RouteProblem detour(bool reversed, bool alternatives_reversed) {
    RouteProblem problem = grid(7, 8);
    problem.nets = {"a", "wall"};
    problem.fixed.push_back(Shape{Layer::locali, node_box(4, 3, kLiWidth).unite(node_box(4, 4, kLiWidth)), 1});
    std::vector<GridNode> ends = {GridNode{7, 4}, GridNode{7, 1}};
    if (alternatives_reversed)
        std::reverse(ends.begin(), ends.end());
    Terminal start = at({GridNode{1, 4}}, "start");
    Terminal finish = at(ends, "finish");
    finish.alternatives = true;
    problem.terminals = {reversed ? std::vector<Terminal>{finish, start} : std::vector<Terminal>{start, finish}, {}};
    return problem;
}

std::vector<GridNode> li_nodes(const RouteResult& result, int net) {
    std::vector<GridNode> nodes;
    for (const auto& step : result.nodes[net])
        if (step.layer == li)
            nodes.push_back(step.node);
    std::sort(nodes.begin(), nodes.end());
    return nodes;
}

}  // namespace

BOOST_AUTO_TEST_CASE(cheaper_route_whichever_order) {
    const RouteResult first = route(detour(false, false));
    const auto nodes = li_nodes(first, 0);
    for (const auto& node : nodes)
        BOOST_CHECK(node.j <= 4);
    BOOST_CHECK(std::find(nodes.begin(), nodes.end(), GridNode{7, 1}) != nodes.end());
    BOOST_CHECK(std::find(nodes.begin(), nodes.end(), GridNode{7, 4}) == nodes.end());
    BOOST_CHECK_EQUAL(nodes.size(), 10u);
    for (bool reversed : {false, true})
        for (bool alternatives : {false, true}) {
            const RouteResult other = route(detour(reversed, alternatives));
            BOOST_CHECK_EQUAL(other.cost, first.cost);
            BOOST_CHECK(li_nodes(other, 0) == nodes);
        }
}

BOOST_AUTO_TEST_CASE(terminal_outside_grid_fails) {
    RouteProblem problem = grid(4, 4);
    problem.nets = {"a"};
    problem.terminals = {{at({GridNode{1, 1}}, "inside"), at({GridNode{5, 2}}, "outside")}};
    try {
        route(problem);
        BOOST_FAIL("a terminal outside the grid was accepted");
    } catch (const RouteError& error) {
        BOOST_CHECK(std::string(error.what()).find("outside the grid") != std::string::npos);
        BOOST_REQUIRE_EQUAL(error.nets().size(), 1u);
        BOOST_CHECK_EQUAL(error.nets().front(), "a");
    }
}

BOOST_AUTO_TEST_CASE(terminal_with_no_node_fails) {
    RouteProblem problem = grid(4, 4);
    problem.nets = {"a"};
    problem.terminals = {{at({GridNode{1, 1}}, "inside"), at({}, "nowhere")}};
    BOOST_CHECK_THROW(route(problem), RouteError);
}

// two nets that must cross where only li1 is free never settle, however many passes run
BOOST_AUTO_TEST_CASE(crossing_nets_reported_by_name_after_the_passes) {
    RouteProblem problem = grid(5, 5);
    problem.nets = {"east", "north", "cover"};
    const Rect all{0, 0, problem.width, problem.height};
    problem.fixed.push_back(Shape{Layer::metal1, all, 2});
    problem.terminals = {{at({GridNode{1, 3}}, "west end"), at({GridNode{5, 3}}, "east end")},
                         {at({GridNode{3, 1}}, "south end"), at({GridNode{3, 5}}, "north end")},
                         {}};
    for (int passes : {1, 4}) {
        try {
            route(problem, RouteLimits{passes, kExpansionCap});
            BOOST_FAIL("crossing nets were routed on one layer");
        } catch (const RouteError& error) {
            const std::string text = error.what();
            BOOST_TEST_INFO(text);
            BOOST_CHECK(text.find("after " + std::to_string(passes) + " passes") != std::string::npos);
            BOOST_CHECK(std::find(error.nets().begin(), error.nets().end(), "east") != error.nets().end());
            BOOST_CHECK(std::find(error.nets().begin(), error.nets().end(), "north") != error.nets().end());
        }
    }
}

// the expansion cap is a count: the detour fits a cap of exactly what it used, and not one less
BOOST_AUTO_TEST_CASE(expansion_cap_is_a_count) {
    const RouteResult free = route(detour(false, false));
    BOOST_REQUIRE(free.expansions > 1);
    BOOST_CHECK_NO_THROW(route(detour(false, false), RouteLimits{kRipUpPasses, free.expansions}));
    try {
        route(detour(false, false), RouteLimits{kRipUpPasses, free.expansions - 1});
        BOOST_FAIL("a route fitted a cap one below what it needed");
    } catch (const RouteError& error) {
        BOOST_REQUIRE_EQUAL(error.nets().size(), 1u);
        BOOST_CHECK_EQUAL(error.nets().front(), "a");
    }
}

BOOST_AUTO_TEST_CASE(wires_keep_spacing_to_other_nets) {
    const RouteResult result = route(detour(false, false));
    const Rect wall = node_box(4, 3, kLiWidth).unite(node_box(4, 4, kLiWidth));
    for (const auto& shape : result.shapes)
        if (shape.layer == Layer::locali)
            BOOST_CHECK(!within(shape.rect, wall, kLiSpacing));
}

// li1 of another net in a ring at exactly the spacing, and its met1 over the whole grid, leave "a" no way out
BOOST_AUTO_TEST_CASE(walled_terminal_names_its_net) {
    RouteProblem problem = grid(7, 7);
    problem.nets = {"a", "wall"};
    for (const Rect& wall : ring(node_box(2, 4, kLiWidth), kLiSpacing, kLiWidth))
        problem.fixed.push_back(Shape{Layer::locali, wall, 1});
    problem.fixed.push_back(Shape{Layer::metal1, Rect{0, 0, problem.width, problem.height}, 1});
    problem.terminals = {{at({GridNode{2, 4}}, "inside"), at({GridNode{6, 4}}, "outside")}, {}};
    try {
        route(problem);
        BOOST_FAIL("a walled terminal was reached");
    } catch (const RouteError& error) {
        const std::string text = error.what();
        BOOST_TEST_INFO(text);
        BOOST_CHECK(text.find("no path for a") != std::string::npos);
        BOOST_REQUIRE_EQUAL(error.nets().size(), 1u);
        BOOST_CHECK_EQUAL(error.nets().front(), "a");
    }
}

// spacing is met at exactly the rule and broken 5 nm inside it
BOOST_AUTO_TEST_CASE(clash_at_the_spacing) {
    const Rect a{0, 0, 170, 170};
    auto beside = [&](int gap) { return Rect{170 + gap, 0, 340 + gap, 170}; };
    for (Layer layer : {Layer::locali, Layer::metal1}) {
        const int rule = spacing(layer);
        BOOST_CHECK(!clash(Shape{layer, a, 0}, Shape{layer, beside(rule), 1}));
        BOOST_CHECK(clash(Shape{layer, a, 0}, Shape{layer, beside(rule - 5), 1}));
        // one net: touching pieces merge, separate ones keep the spacing
        BOOST_CHECK(!clash(Shape{layer, a, 0}, Shape{layer, beside(0), 0}));
        BOOST_CHECK(clash(Shape{layer, a, 0}, Shape{layer, beside(rule - 5), 0}));
        BOOST_CHECK(!clash(Shape{layer, a, 0}, Shape{layer, beside(rule), 0}));
    }
    BOOST_CHECK_EQUAL(spacing(Layer::locali), kLiSpacing);
    BOOST_CHECK_EQUAL(spacing(Layer::poly), 0);
}

BOOST_AUTO_TEST_CASE(cuts_and_contacts) {
    const Rect cut = Rect::centred(0, 0, kMcon, kMcon);
    // one cut drawn twice by its own net is one cut
    BOOST_CHECK(!clash(Shape{Layer::viali, cut, 0}, Shape{Layer::viali, cut, 0}));
    BOOST_CHECK(clash(Shape{Layer::viali, cut, 0}, Shape{Layer::viali, cut, 1}));
    const Rect next = Rect::centred(kMcon + kMconSpacing - 5, 0, kMcon, kMcon);
    BOOST_CHECK(clash(Shape{Layer::viali, cut, 0}, Shape{Layer::viali, next, 0}));
    const Rect apart = Rect::centred(kMcon + kMconSpacing, 0, kMcon, kMcon);
    BOOST_CHECK(!clash(Shape{Layer::viali, cut, 0}, Shape{Layer::viali, apart, 0}));
    // contacts are never stacked, whatever their nets
    BOOST_CHECK(clash(Shape{Layer::viali, cut, 0}, Shape{Layer::polycont, cut, 0}));
    BOOST_CHECK(!clash(Shape{Layer::viali, cut, 0}, Shape{Layer::locali, cut, 1}));
}

BOOST_AUTO_TEST_CASE(near_reaches_one_step_past_the_spacing) {
    const Rect a{0, 0, 170, 170};
    const int reach = kLiSpacing + kRoutePitchX;
    BOOST_CHECK(near(Shape{Layer::locali, a, 0}, Shape{Layer::locali, Rect{170 + reach - 5, 0, 340 + reach, 170}, 1}));
    BOOST_CHECK(!near(Shape{Layer::locali, a, 0}, Shape{Layer::locali, Rect{170 + reach, 0, 340 + reach, 170}, 1}));
    BOOST_CHECK(!near(Shape{Layer::locali, a, 0}, Shape{Layer::locali, Rect{200, 0, 370, 170}, 0}));
}

// every vertex maps back to its layer and node, and edges of one place share a geometry
BOOST_AUTO_TEST_CASE(graph_vertices_and_geometries) {
    const RouteGraph graph(3, 2);
    for (int layer = li; layer < route_layers; ++layer)
        for (int i = 1; i <= 3; ++i)
            for (int j = 1; j <= 2; ++j)
                for (int run = 0; run < (layer == li ? 1 : kStates); ++run) {
                    const RouteStep s = graph.step(graph.vertex(layer, i, j, run));
                    BOOST_CHECK_EQUAL(s.layer, layer);
                    BOOST_CHECK(s.node == (GridNode{i, j}));
                }
    // per layer 4 wires along the rows and 3 across, and one via per node
    BOOST_CHECK_EQUAL(graph.geo_edges.size(), std::size_t(2 * (3 + 4) + 6));
    for (const auto& edges : graph.geo_edges)
        for (int e : edges)
            BOOST_CHECK(edge_shapes(graph, e, 0).front().rect == edge_shapes(graph, edges.front(), 0).front().rect);
}

// a gap one pixel under the spacing is a notch, and the spacing itself is none
BOOST_AUTO_TEST_CASE(notch_at_the_spacing) {
    const Rect window{-1000, -1000, 1500, 1000};
    for (int gap : {kLiSpacing - 5, kLiSpacing}) {
        const std::vector<Rect> material = {Rect{0, 0, 200, 500}, Rect{200 + gap, 0, 400 + gap, 500},
                                            Rect{0, 500, 400 + gap, 700}};
        BOOST_TEST_INFO("gap " << gap);
        BOOST_CHECK_EQUAL(find_notch(material, window, kLiSpacing).empty(), gap == kLiSpacing);
        BOOST_CHECK_EQUAL(notch_fill(material, window, kLiSpacing).empty(), gap == kLiSpacing);
    }
}

namespace {

// a grid one cell row high, with a pin terminal for each named net
RouteProblem row(int columns) {
    RouteProblem problem = grid(columns, kCellHeight / kRoutePitchY - 1);
    problem.height = kCellHeight;
    return problem;
}

Terminal pin_of(const RouteProblem& problem, const std::string& name) {
    Terminal pin{{}, "pin of " + name, true, true};
    for (int i = 1; i <= problem.columns; ++i)
        for (int j = 1; j <= problem.rows; ++j)
            if (access_node(problem.width, problem.height, GridNode{i, j}))
                pin.nodes.push_back(GridNode{i, j});
    return pin;
}

bool holds_on_li1(const RouteResult& result, int net, const GridNode& node) {
    for (const auto& step : result.nodes[net])
        if (step.layer == li && step.node == node)
            return true;
    return false;
}

}  // namespace

// the rows whose via landing keeps met1.2 to the rails, and the columns whose landing keeps half of it to the sides
BOOST_AUTO_TEST_CASE(access_nodes_at_their_limits) {
    const int width = 9 * kRoutePitchX * 2;
    BOOST_CHECK(access_node(width, kCellHeight, GridNode{1, 3}));
    BOOST_CHECK(!access_node(width, kCellHeight, GridNode{1, 1}));
    BOOST_CHECK(access_node(width, kCellHeight, GridNode{1, 13}));
    BOOST_CHECK(!access_node(width, kCellHeight, GridNode{1, 15}));
    BOOST_CHECK(!access_node(width, kCellHeight, GridNode{2, 3}));
    BOOST_CHECK(!access_node(width, kCellHeight, GridNode{1, 4}));
    // row 13's landing meets the upper rail's spacing exactly with the rail 15 nm lower, and not at 20
    BOOST_CHECK(access_node(width, kCellHeight - 15, GridNode{1, 13}));
    BOOST_CHECK(!access_node(width, kCellHeight - 20, GridNode{1, 13}));
    // x = 230 nm leaves 85 nm of met1 to the side, and a side 20 nm nearer leaves 65
    BOOST_CHECK(access_node(2 * kRoutePitchX, kCellHeight, GridNode{1, 3}));
    BOOST_CHECK(!access_node(2 * kRoutePitchX - 20, kCellHeight, GridNode{1, 3}));
}

// a pin with one contact grows a second access node on li1, and both are access nodes
BOOST_AUTO_TEST_CASE(pin_holds_two_access_nodes) {
    RouteProblem problem = row(9);
    problem.nets = {"a"};
    problem.terminals = {{at({GridNode{4, 7}}, "gate contact"), pin_of(problem, "a")}};
    const RouteResult result = route(problem);
    BOOST_REQUIRE_EQUAL(result.access.size(), 1u);
    BOOST_REQUIRE_EQUAL(result.access[0].size(), 2u);
    BOOST_CHECK(!(result.access[0][0] == result.access[0][1]));
    for (const auto& node : result.access[0]) {
        BOOST_CHECK(access_node(problem.width, problem.height, node));
        BOOST_CHECK(holds_on_li1(result, 0, node));
    }
}

// Net b must cross pin net a's li1 and so takes met1, and keeps met1 and its cuts clear of a's
// two access points. Two pins side by side take access points that a via can use together.
BOOST_AUTO_TEST_CASE(access_points_kept_clear_of_other_nets) {
    RouteProblem problem = row(13);
    problem.nets = {"a", "b", "c"};
    problem.terminals = {{at({GridNode{1, 7}}, "west end"), at({GridNode{13, 7}}, "east end"), pin_of(problem, "a")},
                         {at({GridNode{7, 2}}, "south end"), at({GridNode{7, 14}}, "north end")},
                         {at({GridNode{5, 9}}, "gate contact"), pin_of(problem, "c")}};
    const RouteResult result = route(problem);
    BOOST_REQUIRE_EQUAL(result.access.size(), 3u);
    for (int pin : {0, 2}) {
        BOOST_REQUIRE_EQUAL(result.access[pin].size(), 2u);
        for (const auto& node : result.access[pin])
            for (const auto& keep : access_keepout(node, pin)) {
                for (const auto& shape : result.shapes)
                    if (shape.net != pin) {
                        BOOST_TEST_INFO("net " << problem.nets[shape.net] << " at " << shape.rect.x0 << " " << shape.rect.y0);
                        BOOST_CHECK(!clash(keep, shape));
                    }
                for (const auto& theirs : result.access[2 - pin])
                    for (const auto& other : access_keepout(theirs, 2 - pin))
                        BOOST_CHECK(!clash(keep, other));
            }
    }
    bool crossed = false;
    for (const auto& shape : result.shapes)
        crossed = crossed || (shape.net == 1 && shape.layer == Layer::metal1);
    BOOST_CHECK(crossed);
}

// a contact walled in by another net's li1 holds at most the one access node under it
BOOST_AUTO_TEST_CASE(walled_pin_names_its_net) {
    RouteProblem problem = row(9);
    problem.nets = {"a", "wall"};
    for (const Rect& wall : ring(node_box(5, 7, kLiWidth), kLiSpacing, kLiWidth))
        problem.fixed.push_back(Shape{Layer::locali, wall, 1});
    problem.fixed.push_back(Shape{Layer::metal1, Rect{0, 0, problem.width, problem.height}, 1});
    problem.terminals = {{at({GridNode{5, 7}}, "gate contact"), pin_of(problem, "a")}, {}};
    try {
        route(problem);
        BOOST_FAIL("a walled pin was given two access points");
    } catch (const RouteError& error) {
        const std::string text = error.what();
        BOOST_TEST_INFO(text);
        BOOST_CHECK(text.find("pin of a") != std::string::npos);
        BOOST_REQUIRE_EQUAL(error.nets().size(), 1u);
        BOOST_CHECK_EQUAL(error.nets().front(), "a");
    }
}

// met2 is no routing layer: a graph holds li1 and met1 alone
BOOST_AUTO_TEST_CASE(no_met2_in_the_graph) {
    BOOST_CHECK_EQUAL(int(route_layers), 2);
    const RouteGraph graph(3, 3);
    for (std::size_t e = 0; e < graph.edges.size(); ++e)
        if (graph.edges[e].kind != EdgeKind::source)
            for (const auto& shape : edge_shapes(graph, int(e), 0))
                BOOST_CHECK(shape.layer == Layer::locali || shape.layer == Layer::viali || shape.layer == Layer::metal1);
}
