#include "pins.hpp"

#include "rules.hpp"

namespace windo {

using namespace rules;

bool access_node(int width, int height, const GridNode& node) {
    const int x = node.i * kRoutePitchX;
    const int y = node.j * kRoutePitchY;
    const int rail_clear = kRailWidthMet1 / 2 + kMet1Spacing + kAccessLandingY / 2;
    const int side_clear = kMet1Spacing / 2 + kAccessLandingX / 2;
    return on_track(x, y) && y >= rail_clear && y <= height - rail_clear && x >= side_clear && x <= width - side_clear;
}

std::vector<Shape> access_keepout(const GridNode& node, int net) {
    const int x = node.i * kRoutePitchX;
    const int y = node.j * kRoutePitchY;
    return {Shape{Layer::metal1, Rect::centred(x, y, kAccessLandingX, kAccessLandingY), net},
            Shape{Layer::viali, Rect::centred(x, y, kMcon, kMcon), net}};
}

}  // namespace windo
