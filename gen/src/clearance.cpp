#include "clearance.hpp"

#include "rules.hpp"

namespace windo {

using namespace rules;

int spacing(Layer layer) {
    switch (layer) {
    case Layer::locali: return kLiSpacing;
    case Layer::metal1: return kMet1Spacing;
    case Layer::viali: return kMconSpacing;
    default: return 0;
    }
}

bool is_cut(Layer layer) { return layer == Layer::viali; }

bool is_contact(Layer layer) {
    return is_cut(layer) || layer == Layer::ndiffc || layer == Layer::pdiffc || layer == Layer::polycont;
}

bool clash(const Shape& mine, const Shape& other) {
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
    // a gap inside one net is legal only where more of the net fills it, which the notch checks decide
    if (mine.net == other.net)
        return !mine.rect.touches(other.rect) && within(mine.rect, other.rect, spacing(mine.layer));
    return within(mine.rect, other.rect, spacing(mine.layer));
}

bool near(const Shape& mine, const Shape& other) {
    if (mine.layer != other.layer || mine.net == other.net || is_cut(mine.layer))
        return false;
    return within(mine.rect, other.rect, spacing(mine.layer) + kRoutePitchX);
}

}  // namespace windo
