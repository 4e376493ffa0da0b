// Trim search on transistors
#include "lane/train.hpp"

#include <iostream>
#include <string>

namespace ribtx4 {

std::pair<bool, bool> Trainer::decide(const Codes& codes, const Comparison& comparison)
{
    const std::string name = "trial" + std::to_string(++trial_);
    const auto values = Simulator::values(simulator_.run(name, decision_deck(corner_, codes, comparison)));
    return {Simulator::value(values, "decision_swap_low") > corner_.vdd / 2,
            Simulator::value(values, "decision_swap_high") > corner_.vdd / 2};
}

Side Trainer::compare(const Codes& codes, const Comparison& comparison)
{
    const auto [low, high] = decide(codes, comparison);

    // Swap high exchanges the pad and reference pairs, so its decision reads inverted
    if (low && !high)
        return Side::above;
    if (!low && high)
        return Side::below;
    return Side::undecided;
}

bool Trainer::offset_positive(const Codes& codes)
{
    Comparison shorted;
    shorted.shorted = true;
    return decide(codes, shorted).first;
}

// Positive and negative level of a pair against their taps, the negative one with neg
bool Trainer::too_large(const Codes& codes, bool outer)
{
    const auto key = std::make_tuple(codes.msb, codes.lsb, codes.comparator, outer);
    if (const auto found = known_.find(key); found != known_.end())
        return found->second;

    Comparison positive, negative;
    positive.level = outer ? 3 : 2;
    positive.inner = !outer;
    negative.level = outer ? 0 : 1;
    negative.inner = !outer;
    negative.negative = true;
    const Side upper = compare(codes, positive);
    const Side lower = compare(codes, negative);
    const int votes = (upper == Side::above) - (upper == Side::below) + (lower == Side::below) - (lower == Side::above);

    // A level on its tap counts as large, so a search keeps the code just above
    const bool large = votes >= 0;
    known_[key] = large;
    std::cout << "train: " << (outer ? "outer" : "inner") << " levels at codes " << codes.msb << " and " << codes.lsb
              << " read " << (large ? "at or above" : "below") << " their taps\n";
    return large;
}

void Trainer::refine(Codes& codes, bool msb)
{
    int& code = msb ? codes.msb : codes.lsb;

    // A higher MSB code raises the outer levels, a higher LSB code lowers the inner ones
    const int raise = msb ? 1 : -1;
    int reversals = 0, last_step = 0, kept = -1;
    for (int evaluation = 0; evaluation < 8; ++evaluation) {
        const bool large = too_large(codes, msb);
        if (large)
            kept = code;
        const int step = large ? -raise : raise;
        if (last_step != 0 && step != last_step && ++reversals == 2)
            break;
        const int next = code + step;
        if (next < 0 || next > 31) {
            ++range_errors_;
            std::cout << "train: " << (msb ? "MSB" : "LSB") << " code reached the end of its range\n";
            break;
        }
        code = next;
        last_step = step;
    }
    if (kept >= 0)
        code = kept;
}

TrainResult Trainer::train()
{
    TrainResult result;
    Codes codes;

    // Comparator offset, successive approximation with the inputs shorted
    std::cout << "train: comparator offset calibration\n";
    codes.comparator = 0;
    for (int bit = 4; bit >= 0; --bit) {
        Codes trial = codes;
        trial.comparator |= 1 << bit;
        if (!offset_positive(trial))
            codes.comparator = trial.comparator;
    }
    const bool at_code = offset_positive(codes);
    bool above_code = true;
    if (codes.comparator < 31) {
        Codes next = codes;
        ++next.comparator;
        above_code = offset_positive(next);
    }
    result.calibration_bracketed = !at_code && above_code;
    std::cout << "train: comparator code " << codes.comparator
              << (result.calibration_bracketed ? ", bracketed" : ", not bracketed") << "\n";

    // Common code on both tails against the outer taps
    std::cout << "train: common code search\n";
    int common = 0;
    for (int bit = 4; bit >= 0; --bit) {
        Codes trial = codes;
        trial.msb = trial.lsb = common | 1 << bit;
        if (!too_large(trial, true))
            common |= 1 << bit;
    }
    codes.msb = codes.lsb = common;
    std::cout << "train: common code " << common << "\n";

    // LSB code against the inner taps
    std::cout << "train: LSB code search\n";
    int lsb = 0;
    for (int bit = 4; bit >= 0; --bit) {
        Codes trial = codes;
        trial.lsb = lsb | 1 << bit;
        if (too_large(trial, false))
            lsb |= 1 << bit;
    }
    codes.lsb = lsb;
    std::cout << "train: LSB code " << lsb << "\n";

    // Refinement, each code against its own level, at most three passes
    for (int pass = 1; pass <= 3; ++pass) {
        const Codes before = codes;
        refine(codes, true);
        refine(codes, false);
        std::cout << "train: refinement pass " << pass << " codes " << codes.msb << " and " << codes.lsb << "\n";
        if (codes.msb == before.msb && codes.lsb == before.lsb)
            break;
    }

    result.codes = codes;
    result.range_errors = range_errors_;
    result.simulations = simulator_.runs();
    return result;
}

StaticLevels Trainer::levels(const Codes& codes, const std::string& label)
{
    StaticLevels found;
    for (int level = 0; level < 4; ++level) {
        const std::string name = label + "_level" + std::to_string(level);
        const auto values = Simulator::values(simulator_.run(name, level_deck(corner_, codes, level)));
        found.near_v[level] = Simulator::value(values, "near_level");
        found.far_v[level] = Simulator::value(values, "far_level");
        found.near_common_v[level] = Simulator::value(values, "near_common");
    }
    return found;
}

}  // namespace ribtx4
