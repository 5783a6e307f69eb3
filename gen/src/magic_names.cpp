#include "geometry.hpp"

namespace windo {

const char* magic_name(Layer layer) {
    switch (layer) {
    case Layer::nwell: return "nwell";
    case Layer::pwell: return "pwell";
    case Layer::ndiff: return "ndiff";
    case Layer::pdiff: return "pdiff";
    case Layer::nmos: return "scnmos";
    case Layer::pmoshvt: return "scpmoshvt";
    case Layer::poly: return "poly";
    case Layer::ndiffc: return "ndiffc";
    case Layer::pdiffc: return "pdiffc";
    case Layer::polycont: return "polycont";
    case Layer::locali: return "locali";
    case Layer::viali: return "viali";
    case Layer::metal1: return "metal1";
    case Layer::count: break;
    }
    return "?";
}

}  // namespace windo
