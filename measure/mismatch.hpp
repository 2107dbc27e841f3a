// ----------------------------------------------------------------------------
// mismatch.hpp  seeded threshold offsets for the transistors of a cell
// ----------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <istream>
#include <string>
#include <vector>

namespace measure {

// One transistor below a cell, named by its instance path inside the cell
// ("nmtail", "xtn0.nmsw") with its total fins (nfin times m).
struct Transistor {
    std::string path;
    double fins = 0;
};

// Every transistor of a subcircuit of a flat SPICE netlist, through the
// subcircuits that it instantiates. nfin and m may be numbers, {name} of a
// subcircuit parameter or a product of them ({40*scale}). Throws on a missing
// cell or an unreadable size.
std::vector<Transistor> transistors_of(const std::string& netlist, const std::string& cell);

// Standard normal number number 'index' of stream 'seed'; the same on every
// machine, because it draws from splitmix64 through Box-Muller.
double standard_normal(std::uint64_t seed, std::uint64_t index);

// Threshold shift of a device: sigma at one fin, scaled by 1/sqrt(fins).
double threshold_shift(double sigma_one_fin, double fins, std::uint64_t seed, std::uint64_t index);

// One line "alter @n.INSTANCE.PATH[delvtrand] = VALUE" of an alter script.
struct AlteredShift {
    std::string instance;
    std::string path;
    double shift = 0;        // V
};

// The alter lines of one seed's script. Blank lines, comments and the
// *ng_script title are skipped; any other line, or no alter line, throws.
std::vector<AlteredShift> read_alters(std::istream& in);

// Threshold sigma at one fin of the shifts actually written: the sample
// standard deviation of shift * sqrt(fins) over every device of every seed.
// Each seed must alter every transistor of the cell under every instance
// exactly once, and nothing else.
double applied_sigma(const std::vector<std::vector<AlteredShift>>& seeds, const std::vector<Transistor>& devices,
                     const std::vector<std::string>& instances);

}  // namespace measure
