#include "stick.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "rules.hpp"

namespace windo {

namespace {

// a cell's stick is named from its folder on, whatever folder the checkout sits in
std::string base_name(const char* path) {
    const std::string text(path);
    const auto slash = text.find_last_of('/');
    const std::string name = slash == std::string::npos ? text : text.substr(slash + 1);
    const std::string folder = "sticks/";
    const auto start = slash == std::string::npos ? 0 : slash + 1;
    if (start >= folder.size() && text.compare(start - folder.size(), folder.size(), folder) == 0 &&
        (start == folder.size() || text[start - folder.size() - 1] == '/'))
        return folder + name;
    return name;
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

std::vector<std::string> split_words(const std::string& text) {
    std::istringstream stream(text);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

// the column of a device, which must stand on the strip's side
int find_device(const Stick& stick, const std::string& name, Side side, const Where& where) {
    for (std::size_t c = 0; c < stick.columns.size(); ++c) {
        const auto& column = stick.columns[c];
        for (Side s : {Side::n, Side::p}) {
            const auto& device = s == Side::n ? column.n : column.p;
            if (device && device->name == name) {
                if (s != side)
                    throw StickError(where, "device " + name + " is an " + (s == Side::n ? "nmos" : "pmos") +
                                                " but stands in the " + side_name(side) + " strip");
                return int(c);
            }
        }
    }
    throw StickError(where, "the " + std::string(side_name(side)) + " strip names a missing device " + name);
}

class StripReader {
public:
    StripReader(const Stick& stick, const std::set<std::string>& nets) : stick_(stick), nets_(nets) {}

    Strips run() {
        for (const auto& strip : stick_.strips)
            read(strip);
        check_every_device_placed();
        return std::move(out_);
    }

private:
    const Stick& stick_;
    const std::set<std::string>& nets_;
    Strips out_;
    int segment_count_ = 0;

    // a folded device as the strip names it, with the net of its other side when the count is even
    struct Fold {
        std::string name;
        std::string other;
        int count = 1;
    };

    Fold read_fold(const Strip& strip, const std::string& text) const {
        Fold fold;
        const auto colon = text.find(':');
        fold.name = text.substr(0, colon);
        if (colon != std::string::npos) {
            fold.other = text.substr(colon + 1);
            if (fold.name.empty() || fold.other.empty())
                throw StickError(strip.where, "device [" + text + "] must be written as [NAME:NET]");
            if (!nets_.count(fold.other))
                throw StickError(strip.where, "unknown net " + fold.other + " in the " + side_name(strip.side) + " strip");
        }
        return fold;
    }

    void check_fold(const Strip& strip, Fold& fold, int index) const {
        const Column& column = stick_.columns[index];
        if (column.finger > 1) {
            const auto& first = stick_.columns[index - column.finger + 1];
            const auto& device = strip.side == Side::n ? first.n : first.p;
            throw StickError(strip.where, "device " + fold.name + " is a finger of " + device->name +
                                              ", which the strip names once as [" + device->name + "]");
        }
        fold.count = column.fingers;
        const std::string count = std::to_string(fold.count);
        if (fold.count == 1 && !fold.other.empty())
            throw StickError(strip.where, "device " + fold.name + " is not folded, so it takes no :" + fold.other);
        if (fold.count > 1 && fold.count % 2 == 1 && !fold.other.empty())
            throw StickError(strip.where, "device " + fold.name + " has " + count +
                                              " fingers, so its other net is the one on its right and it takes no :" +
                                              fold.other);
        if (fold.count % 2 == 0 && fold.other.empty())
            throw StickError(strip.where, "device " + fold.name + " has " + count +
                                              " fingers, so the strip gives its other net as [" + fold.name + ":NET]");
    }

    // Fingers alternate their source and drain, so an even count ends on its left net again.
    void add_inner_nodes(const Strip& strip, const Fold& fold, const std::string& right,
                         std::vector<std::string>& nets) const {
        const std::string left = nets.back();
        if (fold.count % 2 == 0 && right != left)
            throw StickError(strip.where, "device " + fold.name + " has " + std::to_string(fold.count) +
                                              " fingers, so its right end is " + left + " and not " + right);
        const std::string other = fold.count % 2 == 0 ? fold.other : right;
        for (int node = 1; node < fold.count; ++node)
            nets.push_back(node % 2 == 1 ? other : left);
    }

    void read(const Strip& strip) {
        const auto words = split_words(strip.order);
        if (words.empty())
            throw StickError(strip.where, std::string("the ") + side_name(strip.side) + " strip is empty");

        std::vector<std::vector<std::string>> segments(1);
        for (const auto& word : words) {
            if (word == "|")
                segments.emplace_back();
            else
                segments.back().push_back(word);
        }

        int previous_column = -1;
        int last_column = -1;
        for (const auto& segment : segments) {
            ++segment_count_;
            if (segment.empty())
                throw StickError(strip.where, std::string("the ") + side_name(strip.side) + " strip has an empty segment");

            // nets and devices alternate, starting and ending with a net
            std::vector<std::string> nets;
            std::vector<int> columns;
            std::optional<Fold> open;
            for (std::size_t k = 0; k < segment.size(); ++k) {
                const auto& word = segment[k];
                const bool is_device = word.size() > 2 && word.front() == '[' && word.back() == ']';
                if ((k % 2 == 1) != is_device) {
                    if (is_device)
                        throw StickError(strip.where, "device " + word + " has no net on its left");
                    throw StickError(strip.where, "nets " + segment[k - 1] + " and " + word + " have no device between them");
                }
                if (is_device) {
                    open = read_fold(strip, word.substr(1, word.size() - 2));
                    const int column = find_device(stick_, open->name, strip.side, strip.where);
                    check_fold(strip, *open, column);
                    for (const auto& placed : out_.devices)
                        if (placed.device->name == open->name)
                            throw StickError(strip.where, "device " + open->name + " stands twice in the strips");
                    if (column <= previous_column)
                        throw StickError(strip.where, "device " + open->name + " stands out of column order");
                    for (int finger = 0; finger < open->count; ++finger) {
                        const auto& owner = stick_.columns[column + finger];
                        columns.push_back(column + finger);
                        out_.devices.push_back(
                            PlacedDevice{strip.side, column + finger, strip.side == Side::n ? &*owner.n : &*owner.p});
                    }
                    previous_column = columns.back();
                } else {
                    if (!nets_.count(word))
                        throw StickError(strip.where, "unknown net " + word + " in the " + side_name(strip.side) + " strip");
                    if (open) {
                        add_inner_nodes(strip, *open, word, nets);
                        open.reset();
                    }
                    nets.push_back(word);
                }
            }
            if (columns.empty())
                throw StickError(strip.where, "segment starting at " + nets.front() + " has no device");
            if (segment.size() % 2 == 0)
                throw StickError(strip.where, "segment ending at " + segment.back() + " must end with a net");

            // width steps and breaks, for column placement
            const int first_device = int(out_.devices.size() - columns.size());
            for (std::size_t m = 1; m < columns.size(); ++m) {
                const Device* left = out_.devices[first_device + m - 1].device;
                const Device* right = out_.devices[first_device + m].device;
                if (left->width != right->width && columns[m] == columns[m - 1] + 1)
                    out_.width_steps.push_back(WidthStep{columns[m - 1], left, right});
            }
            if (last_column >= 0)
                out_.breaks.push_back({last_column, columns.front()});
            last_column = columns.back();

            // one region per net, as wide as the wider device beside it
            for (std::size_t m = 0; m < nets.size(); ++m) {
                Region region;
                region.side = strip.side;
                region.net = nets[m];
                region.where = strip.where;
                region.first = m == 0 ? 2 * columns[0] : 2 * columns[m - 1] + 1;
                region.last = m == nets.size() - 1 ? 2 * columns.back() + 1 : 2 * columns[m];
                region.segment_start = m == 0;
                region.segment_end = m == nets.size() - 1;
                region.segment = segment_count_;
                int width = 0;
                if (m > 0)
                    width = std::max(width, out_.devices[first_device + m - 1].device->width);
                if (m < columns.size())
                    width = std::max(width, out_.devices[first_device + m].device->width);
                region.width = width;
                out_.regions.push_back(region);
            }
        }
    }

    void check_every_device_placed() const {
        for (const auto& column : stick_.columns)
            for (const auto* device : {column.n ? &*column.n : nullptr, column.p ? &*column.p : nullptr}) {
                if (!device)
                    continue;
                bool found = false;
                for (const auto& placed : out_.devices)
                    found = found || placed.device == device;
                if (!found)
                    throw StickError(device->where, "device " + device->name + " stands in no strip");
            }
    }
};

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
    add(Side::n, name, gate, width_um, length_um, model, line);
    return *this;
}

ColumnBuilder& ColumnBuilder::pmos(const std::string& name, const std::string& gate,
                                   double width_um, double length_um, const std::string& model,
                                   int line) {
    add(Side::p, name, gate, width_um, length_um, model, line);
    return *this;
}

// one device per finger, named as the netlists name parallel devices
void ColumnBuilder::add(Side side, const std::string& name, const std::string& gate, double width_um,
                        double length_um, const std::string& model, int line) {
    Stick& stick = owner_.mutable_stick();
    const Where where = owner_.at(line);
    const Column& first = stick.columns[index_];
    if (first.n && side == Side::n)
        throw StickError(where, "column " + first.name + " already has an nmos");
    if (first.p && side == Side::p)
        throw StickError(where, "column " + first.name + " already has a pmos");

    const Device device = make_device(where, name, gate, width_um, length_um, model);
    for (int k = 1; k <= first.fingers; ++k) {
        Device finger = device;
        if (k > 1)
            finger.name = name + "_F" + std::to_string(k);
        for (const auto& column : stick.columns)
            for (const auto* other : {column.n ? &*column.n : nullptr, column.p ? &*column.p : nullptr})
                if (other && other->name == finger.name)
                    throw StickError(where, "device " + finger.name + " is given twice");
        Column& column = stick.columns[index_ + k - 1];
        (side == Side::n ? column.n : column.p) = finger;
    }
}

ColumnBuilder& ColumnBuilder::fingers(int count, int line) {
    Stick& stick = owner_.mutable_stick();
    const Where where = owner_.at(line);
    const Column first = stick.columns[index_];
    if (count < 1 || count > kFingersMax)
        throw StickError(where, "column " + first.name + " has " + std::to_string(count) + " fingers, outside 1 to " +
                                    std::to_string(kFingersMax));
    if (folded_)
        throw StickError(where, "column " + first.name + " is folded twice");
    if (first.n || first.p)
        throw StickError(where, "column " + first.name + " is folded after its devices");
    if (index_ + 1 != stick.columns.size())
        throw StickError(where, "column " + first.name + " is folded after a later column");

    folded_ = true;
    stick.columns[index_].fingers = count;
    for (int k = 2; k <= count; ++k) {
        const std::string name = first.name + "_f" + std::to_string(k);
        for (const auto& column : stick.columns)
            if (column.name == name)
                throw StickError(where, "column " + name + " is given twice");
        Column column;
        column.name = name;
        column.where = where;
        column.finger = k;
        column.fingers = count;
        stick.columns.push_back(column);
    }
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
            throw StickError(at(line), std::string("the ") + side_name(side) + " strip is given twice");
    stick_.strips.push_back(Strip{side, order, at(line)});
    return *this;
}

std::set<std::string> check_nets(const Stick& stick) {
    if (stick.columns.empty())
        throw StickError(stick.where, "the stick has no columns");
    std::set<std::string> seen;
    auto add = [&](const std::string& name) {
        if (!seen.insert(name).second)
            throw StickError(stick.where, "net " + name + " is named twice");
    };
    for (const auto& name : stick.inputs)
        add(name);
    for (const auto& name : stick.outputs)
        add(name);
    for (const auto& name : stick.inner)
        add(name);
    for (const char* rail : {"VGND", "VPWR", "VNB", "VPB"})
        if (seen.count(rail))
            throw StickError(stick.where, std::string(rail) + " is a supply and is not listed");
    seen.insert("VGND");
    seen.insert("VPWR");
    if (stick.strips.empty())
        throw StickError(stick.where, "the stick has no strips");
    return seen;
}

Strips read_strips(const Stick& stick, const std::set<std::string>& nets) { return StripReader(stick, nets).run(); }

std::map<std::string, StickMaker>& stick_registry() {
    static std::map<std::string, StickMaker> registry;
    return registry;
}

}  // namespace windo
