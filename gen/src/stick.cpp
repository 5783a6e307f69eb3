#include "stick.hpp"

#include <cmath>

#include "rules.hpp"

namespace windo {

namespace {

std::string base_name(const char* path) {
    std::string text(path);
    const auto cut = text.find("sticks/");
    if (cut != std::string::npos)
        return text.substr(cut);
    const auto slash = text.find_last_of('/');
    return slash == std::string::npos ? text : text.substr(slash + 1);
}

Device make_device(const Where& where, const std::string& name, const std::string& gate,
                   double width_um, double length_um, const std::string& model) {
    if (name.empty())
        throw StickError(where, "a device has no name");
    if (gate.empty())
        throw StickError(where, "device " + name + " has no gate net");
    Device device;
    device.name = name;
    device.gate = gate;
    device.width = to_nm(width_um, where, "width of " + name);
    device.length = to_nm(length_um, where, "length of " + name);
    device.model = model;
    device.where = where;
    return device;
}

}  // namespace

int to_nm(double um, const Where& where, const std::string& what) {
    const double nm = um * 1000.0;
    const long rounded = std::lround(nm);
    if (std::fabs(nm - rounded) > 1e-6 || rounded % rules::kManufacturingGrid != 0)
        throw StickError(where, what + " is off the 5 nm grid");
    if (rounded <= 0)
        throw StickError(where, what + " must be positive");
    return int(rounded);
}

ColumnBuilder& ColumnBuilder::nmos(const std::string& name, const std::string& gate,
                                   double width_um, double length_um, const std::string& model,
                                   int line) {
    Column& column = owner_.mutable_stick().columns[index_];
    const Where where = owner_.at(line);
    if (column.n)
        throw StickError(where, "column " + column.name + " already has an nmos");
    column.n = make_device(where, name, gate, width_um, length_um, model);
    return *this;
}

ColumnBuilder& ColumnBuilder::pmos(const std::string& name, const std::string& gate,
                                   double width_um, double length_um, const std::string& model,
                                   int line) {
    Column& column = owner_.mutable_stick().columns[index_];
    const Where where = owner_.at(line);
    if (column.p)
        throw StickError(where, "column " + column.name + " already has a pmos");
    column.p = make_device(where, name, gate, width_um, length_um, model);
    return *this;
}

StickBuilder::StickBuilder(const std::string& cell, const char* file, int line) {
    stick_.cell = cell;
    stick_.where = Where{base_name(file), line};
}

StickBuilder& StickBuilder::inputs(std::vector<std::string> names, int line) {
    (void)line;
    stick_.inputs = std::move(names);
    return *this;
}

StickBuilder& StickBuilder::outputs(std::vector<std::string> names, int line) {
    (void)line;
    stick_.outputs = std::move(names);
    return *this;
}

StickBuilder& StickBuilder::nets(std::vector<std::string> names, int line) {
    (void)line;
    stick_.inner = std::move(names);
    return *this;
}

StickBuilder& StickBuilder::probes(std::vector<std::string> names, int line) {
    for (const auto& name : names) {
        bool known = false;
        for (const auto& inner : stick_.inner)
            known = known || inner == name;
        if (!known)
            throw StickError(at(line), "probe " + name + " is not an inner net");
    }
    stick_.probes = std::move(names);
    return *this;
}

ColumnBuilder StickBuilder::column(const std::string& name, int line) {
    for (const auto& column : stick_.columns)
        if (column.name == name)
            throw StickError(at(line), "column " + name + " is given twice");
    Column column;
    column.name = name;
    column.where = at(line);
    stick_.columns.push_back(column);
    return ColumnBuilder(*this, stick_.columns.size() - 1);
}

StickBuilder& StickBuilder::strip(Side side, const std::string& order, int line) {
    for (const auto& strip : stick_.strips)
        if (strip.side == side)
            throw StickError(at(line), std::string("the ") + (side == Side::n ? "n" : "p") +
                                           " strip is given twice");
    stick_.strips.push_back(Strip{side, order, at(line)});
    return *this;
}

std::map<std::string, StickMaker>& stick_registry() {
    static std::map<std::string, StickMaker> registry;
    return registry;
}

}  // namespace windo
