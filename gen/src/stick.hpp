#pragma once

#include <functional>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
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

struct Device {
    std::string name;
    std::string gate;
    int width = 0;      // nm
    int length = 0;     // nm
    std::string model;  // sky130_fd_pr name without prefix
    Where where;
};

struct Column {
    std::string name;
    std::optional<Device> n;
    std::optional<Device> p;
    Where where;
};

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

private:
    StickBuilder& owner_;
    std::size_t index_;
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

// registry of the sticks linked into the generator
using StickMaker = std::function<Stick()>;
std::map<std::string, StickMaker>& stick_registry();

struct StickRegistration {
    StickRegistration(const std::string& cell, StickMaker maker) {
        stick_registry()[cell] = std::move(maker);
    }
};

}  // namespace windo
