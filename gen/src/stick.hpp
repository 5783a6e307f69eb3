#pragma once

#include <functional>
#include <map>
#include <optional>
#include <set>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace windo {

// A stick names its source line in every error, so a garbled description points at itself.
struct Where {
    std::string file;
    int line = 0;
    std::string str() const { return file + ":" + std::to_string(line); }
};

class StickError : public std::runtime_error {
public:
    StickError(const Where& where, const std::string& what)
        : std::runtime_error(where.str() + ": " + what) {}
};

enum class Side { n, p };

inline const char* side_name(Side side) { return side == Side::n ? "n" : "p"; }

struct Device {
    std::string name;
    std::string gate;
    int width = 0;      // nm
    int length = 0;     // nm
    std::string model;  // sky130_fd_pr name without prefix
    Where where;
};

// A folded device stands in neighbouring columns, finger 1 first.
struct Column {
    std::string name;
    std::optional<Device> n;
    std::optional<Device> p;
    Where where;
    int finger = 1;
    int fingers = 1;
};

// as many fingers as each output device of the kit's clkbuf_16 has
constexpr int kFingersMax = 16;

struct Strip {
    Side side = Side::n;
    std::string order;
    Where where;
};

struct Stick {
    std::string cell;
    Where where;
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::vector<std::string> inner;     // every net that is not a port
    std::vector<std::string> probes;    // inner nets that get a plain li1 label
    std::vector<Column> columns;
    std::vector<Strip> strips;
};

class StickBuilder;

class ColumnBuilder {
public:
    ColumnBuilder(StickBuilder& owner, std::size_t index) : owner_(owner), index_(index) {}
    ColumnBuilder& nmos(const std::string& name, const std::string& gate, double width_um,
                        double length_um = 0.15, const std::string& model = "nfet_01v8",
                        int line = __builtin_LINE());
    ColumnBuilder& pmos(const std::string& name, const std::string& gate, double width_um,
                        double length_um = 0.15, const std::string& model = "pfet_01v8_hvt",
                        int line = __builtin_LINE());
    // Folds every device of the column into count fingers in the columns name_f2 ..., with the
    // devices NAME_F2 .... The count is given before the devices.
    ColumnBuilder& fingers(int count, int line = __builtin_LINE());

private:
    void add(Side side, const std::string& name, const std::string& gate, double width_um, double length_um,
             const std::string& model, int line);

    StickBuilder& owner_;
    std::size_t index_;
    bool folded_ = false;
};

class StickBuilder {
public:
    explicit StickBuilder(const std::string& cell, const char* file = __builtin_FILE(),
                          int line = __builtin_LINE());

    StickBuilder& inputs(std::vector<std::string> names, int line = __builtin_LINE());
    StickBuilder& outputs(std::vector<std::string> names, int line = __builtin_LINE());
    StickBuilder& nets(std::vector<std::string> names, int line = __builtin_LINE());
    StickBuilder& probes(std::vector<std::string> names, int line = __builtin_LINE());
    ColumnBuilder column(const std::string& name, int line = __builtin_LINE());
    StickBuilder& strip(Side side, const std::string& order, int line = __builtin_LINE());

    const Stick& stick() const { return stick_; }
    Stick& mutable_stick() { return stick_; }
    Where at(int line) const { return Where{stick_.where.file, line}; }

private:
    Stick stick_;
};

int to_nm(double um, const Where& where, const std::string& what);

// Checks the stick's net lists and returns every net a strip or gate may name, rails included.
std::set<std::string> check_nets(const Stick& stick);

// One net's stretch of a strip. A column has two slots, 2c on its left node and 2c + 1 on its
// right node.
struct Region {
    Side side = Side::n;
    std::string net;
    int first = 0;      // slot of its first node
    int last = 0;
    int width = 0;
    bool segment_start = false;
    bool segment_end = false;
    int segment = 0;
    std::vector<int> contacts;   // slots that get a licon, chosen by placement
    Where where;
};

struct PlacedDevice {
    Side side;
    int column;
    const Device* device;
};

// neighbouring devices of different width that share a node
struct WidthStep {
    int left_column;
    const Device* left;
    const Device* right;
};

struct Strips {
    std::vector<Region> regions;
    std::vector<PlacedDevice> devices;
    std::vector<WidthStep> width_steps;
    std::vector<std::pair<int, int>> breaks;   // last column of a segment, first column of the next
};

// Reads both strips against the columns. Every device must stand in exactly one strip, in
// column order, between two known nets.
Strips read_strips(const Stick& stick, const std::set<std::string>& nets);

// registry of the sticks linked into the generator
using StickMaker = std::function<Stick()>;
std::map<std::string, StickMaker>& stick_registry();

struct StickRegistration {
    StickRegistration(const std::string& cell, StickMaker maker) {
        stick_registry()[cell] = std::move(maker);
    }
};

}  // namespace windo
