#include "cell_template.hpp"

#include <utility>

#include "rules.hpp"

namespace windo {

using namespace rules;

CellLayout start_cell(const Stick& stick) {
    CellLayout cell;
    int index = 1;
    auto port = [&](const std::string& name, const std::string& klass, const std::string& use) {
        cell.nets.push_back(name);
        cell.ports.push_back(Port{name, int(cell.nets.size()) - 1, index++, klass, use});
    };
    for (const auto& name : stick.inputs)
        port(name, "input", "signal");
    port("VGND", "bidirectional", "ground");
    port("VNB", "bidirectional", "ground");
    port("VPB", "bidirectional", "power");
    port("VPWR", "bidirectional", "power");
    for (const auto& name : stick.outputs)
        port(name, "output", "signal");
    for (const auto& name : stick.inner)
        cell.nets.push_back(name);

    cell.cell = stick.cell;
    cell.source = stick.where.file;
    cell.terminals.assign(cell.nets.size(), {});
    cell.needs_pin.assign(cell.nets.size(), false);
    for (const auto& name : stick.inputs)
        cell.needs_pin[cell.net_id(name)] = true;
    for (const auto& name : stick.outputs)
        cell.needs_pin[cell.net_id(name)] = true;
    cell.probes = stick.probes;
    return cell;
}

Label port_label(const CellLayout& cell, const std::string& name, Layer layer, const Rect& rect) {
    Label label;
    label.layer = layer;
    label.rect = rect;
    label.text = name;
    for (const auto& port : cell.ports)
        if (port.name == name) {
            label.port_index = port.index;
            label.port_class = port.klass;
            label.port_use = port.use;
        }
    return label;
}

void draw_template(CellLayout& cell) {
    const int w = cell.width;
    const int h = cell.height;
    auto add = [&](Layer layer, const Rect& rect, const std::string& net) {
        cell.shapes.push_back(Shape{layer, rect, cell.net_id(net)});
    };

    // wells
    add(Layer::nwell, Rect{-kNwellOverhang, kNwellBottom, w + kNwellOverhang, kNwellTop}, "VPB");
    add(Layer::pwell, Rect{kPwellInset, kPwellBottom, w - kPwellInset, kPwellTop}, "VNB");

    // rails
    for (const auto& [name, y] : {std::pair<std::string, int>{"VGND", 0}, {"VPWR", h}}) {
        add(Layer::locali, Rect{0, y - kRailWidthLi / 2, w, y + kRailWidthLi / 2}, name);
        add(Layer::metal1, Rect{0, y - kRailWidthMet1 / 2, w, y + kRailWidthMet1 / 2}, name);
        for (int x = kTrackOffsetX; x + kMcon / 2 <= w - kTrackOffsetX + kMcon / 2; x += kTrackPitchX)
            add(Layer::viali, Rect::centred(x, y, kMcon, kMcon), name);
        Terminal rail;
        rail.what = name + " rail";
        const int row = y == 0 ? 1 : h / kRoutePitchY - 1;
        for (int i = 1; i <= cell.columns_x(); ++i)
            rail.nodes.push_back(GridNode{i, row});
        cell.terminals[cell.net_id(name)].push_back(rail);

        Label label = port_label(cell, name, Layer::metal1, Rect::centred(kTrackOffsetX, y, kMcon, kMcon));
        label.abutment = true;
        cell.labels.push_back(label);
    }

    // well labels, VPB on the top edge and VNB 20 nm inside the pwell's lower edge
    cell.labels.push_back(port_label(cell, "VPB", Layer::nwell, Rect::centred(kTrackOffsetX, h, kMcon, kMcon)));
    const Rect vnb{kTrackOffsetX - kMcon / 2, kPwellBottom + 20, kTrackOffsetX + kMcon / 2, kPwellBottom + 20 + kMcon};
    cell.labels.push_back(port_label(cell, "VNB", Layer::pwell, vnb));
}

void label_probes(const Stick& stick, CellLayout& cell) {
    for (const auto& probe : stick.probes) {
        const int id = cell.net_id(probe);
        if (cell.terminals[id].empty())
            throw StickError(stick.where, "probe " + probe + " has no contact to label");
        const GridNode node = cell.terminals[id].front().nodes.front();
        Label label;
        label.layer = Layer::locali;
        label.rect = Rect::centred(node.i * kRoutePitchX, node.j * kRoutePitchY, kLiWidth, kLiWidth);
        label.text = probe;
        cell.labels.push_back(label);
    }
}

}  // namespace windo
