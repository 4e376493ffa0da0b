// Bench fixtures of the lane program
#pragma once

#include <string>

#include "lane/spice.hpp"

namespace ribtx4 {

struct Codes {
    int msb = 16;
    int lsb = 16;
    int comparator = 16;
};

// Comparator settings for one pair of decisions
struct Comparison {
    int level = 3;       // symbol held on the pads, level index 0..3
    bool inner = false;  // sel: inner taps
    bool negative = false;
    bool shorted = false;
};

// Logic outputs reach the blocks through this source impedance.
constexpr double logic_source_ohm = 1000;

// Bench reference and load values
constexpr double reference_top_v = 1.025;
constexpr double reference_bottom_v = 0.775;
constexpr double reference_current_a = 100e-6;
constexpr double pad_capacitance_f = 200e-15;
constexpr double far_end_ohm = 100;
constexpr double unit_interval_s = 0.5e-9;

// Clock-to-output of the logic's 250 MHz stage at the corner's process
double logic_clock_to_output(const std::string& process);

// Static output stage with its predrivers, pads, channel, far end, ladder and
// comparator, holding one symbol at the given codes.
std::string static_fixture(const Corner& corner, const Codes& codes, int level);

// Two comparator decisions on a static symbol, swap low then high.
std::string decision_deck(const Corner& corner, const Codes& codes, const Comparison& comparison);

// Operating point of a static symbol, printing near and far differential
// levels and the near-end common mode.
std::string level_deck(const Corner& corner, const Codes& codes, int level);

// The whole transistor lane driven by the co-simulated data path.
std::string lane_deck(const Corner& corner, const Codes& codes, double stop_s);

}  // namespace ribtx4
