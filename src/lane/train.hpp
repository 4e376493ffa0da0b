// Trim search on transistors
#pragma once

#include <array>
#include <map>
#include <tuple>
#include <utility>

#include "lane/fixture.hpp"
#include "lane/spice.hpp"

namespace ribtx4 {

// Where an averaged pair of decisions puts a level against its tap
enum class Side { above, below, undecided };

struct StaticLevels {
    std::array<double, 4> near_v{};
    std::array<double, 4> far_v{};
    std::array<double, 4> near_common_v{};
};

struct TrainResult {
    Codes codes;
    bool calibration_bracketed = false;
    int range_errors = 0;
    int simulations = 0;
};

// The search that the logic will run, here driven by this program against
// the transistor comparator and ladder at the corner.
class Trainer {
public:
    Trainer(Simulator& simulator, const Corner& corner) : simulator_(simulator), corner_(corner) {}

    TrainResult train();

    // Static far-end and near-end levels of the four symbols at the codes
    StaticLevels levels(const Codes& codes, const std::string& label);

private:
    std::pair<bool, bool> decide(const Codes& codes, const Comparison& comparison);
    Side compare(const Codes& codes, const Comparison& comparison);
    bool offset_positive(const Codes& codes);
    bool too_large(const Codes& codes, bool outer);
    void refine(Codes& codes, bool msb);

    Simulator& simulator_;
    const Corner& corner_;
    int trial_ = 0;
    int range_errors_ = 0;
    std::map<std::tuple<int, int, int, bool>, bool> known_;
};

}  // namespace ribtx4
