// Logic bench
#include <stdlib.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <memory>
#include <optional>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "measure/measure.hpp"
#include "model/analog.hpp"
#include "model/model.hpp"
#include "model/transmitter.hpp"

namespace fs = std::filesystem;
using namespace ribtx4::model;
using nlohmann::json;

namespace {

constexpr int limit_word_clocks = 4000;
constexpr int idle_word_clocks = 100;

struct Codes {
    int msb = 0;
    int lsb = 0;
};

struct Outcome {
    bool passed = true;
    std::string detail;

    void fail(const std::string& why) {
        passed = false;
        detail += (detail.empty() ? "" : "; ") + why;
    }
    void note(const std::string& what) { detail += (detail.empty() ? "" : "; ") + what; }
};

// Level as the comparator sees it at its own common mode
double seen_level(const BlockFigures& figures, int symbol, int code_msb, int code_lsb) {
    const double common_mode_error =
        near_common_mode(figures.levels, symbol, code_msb, code_lsb) - figures.taps.centre_v;
    return near_level(figures.levels, symbol, code_msb, code_lsb) *
           (1 + figures.comparator.common_mode_gain_per_v * common_mode_error);
}

// Mean outer and inner levels, as the comparator sees them
double outer_level(const BlockFigures& figures, int code_msb, int code_lsb) {
    return 0.5 * (seen_level(figures, 3, code_msb, code_lsb) - seen_level(figures, 0, code_msb, code_lsb));
}

double inner_level(const BlockFigures& figures, int code_msb, int code_lsb) {
    return 0.5 * (seen_level(figures, 2, code_msb, code_lsb) - seen_level(figures, 1, code_msb, code_lsb));
}

// Outer level against its tap, and the level ratio 3 inner / outer against 1,
// each with the step of the code that trims it: both codes for the outer
// level, the LSB code for the ratio
struct PairFigures {
    double outer_error_v = 0;
    double outer_step_v = 0;
    double ratio = 0;
    double ratio_step = 0;
};

// Step of the outer level for one code more on both bridges, each code moved
// the way its range allows
double outer_step(const BlockFigures& figures, int code_msb, int code_lsb) {
    const int msb = code_msb < code_count - 1 ? 1 : -1;
    const int lsb = code_lsb < code_count - 1 ? 1 : -1;
    const double outer = outer_level(figures, code_msb, code_lsb);
    return std::fabs(outer_level(figures, code_msb + msb, code_lsb) - outer) +
           std::fabs(outer_level(figures, code_msb, code_lsb + lsb) - outer);
}

PairFigures pair_figures(const BlockFigures& figures, int code_msb, int code_lsb) {
    const int lsb = code_lsb < code_count - 1 ? 1 : -1;
    const auto ratio = [&](int m, int l) { return 3 * inner_level(figures, m, l) / outer_level(figures, m, l); };
    PairFigures pair;
    const double outer = outer_level(figures, code_msb, code_lsb);
    pair.outer_error_v = outer - figures.taps.outer_v;
    pair.outer_step_v = outer_step(figures, code_msb, code_lsb);
    pair.ratio = ratio(code_msb, code_lsb);
    pair.ratio_step = std::fabs(ratio(code_msb, code_lsb + lsb) - pair.ratio);
    return pair;
}

// Best pair of a table: outer level and ratio nearest their targets, in steps
Codes best_pair(const BlockFigures& figures) {
    Codes best;
    double best_error = INFINITY;
    for (int m = 0; m < code_count; ++m)
        for (int l = 0; l < code_count; ++l) {
            const PairFigures pair = pair_figures(figures, m, l);
            const double error = std::pow(pair.outer_error_v / pair.outer_step_v, 2) +
                                 std::pow((pair.ratio - 1) / pair.ratio_step, 2);
            if (error < best_error) {
                best_error = error;
                best = {m, l};
            }
        }
    return best;
}

// A trained pair is within half a step when neither its outer level nor its
// ratio lies more than half a step further from its target than the best pair's
bool within_half_step(const BlockFigures& figures, const Codes& trained, const Codes& best) {
    const PairFigures got = pair_figures(figures, trained.msb, trained.lsb);
    const PairFigures aim = pair_figures(figures, best.msb, best.lsb);
    return std::fabs(got.outer_error_v) <= std::fabs(aim.outer_error_v) + 0.5 * aim.outer_step_v + 1e-9 &&
           std::fabs(got.ratio - 1) <= std::fabs(aim.ratio - 1) + 0.5 * aim.ratio_step + 1e-9;
}

// Distance of each mean level from its tap, against one step of the code that
// trims it: the common code for the outer levels, the LSB code for the inner.
struct LevelErrors {
    double outer_v = 0;
    double inner_v = 0;
    double outer_step_v = 0;
    double inner_step_v = 0;

    bool within(double steps) const {
        return std::fabs(outer_v) <= steps * outer_step_v && std::fabs(inner_v) <= steps * inner_step_v;
    }
};

LevelErrors level_errors(const BlockFigures& figures, int code_msb, int code_lsb) {
    const int lsb_step = code_lsb < code_count - 1 ? 1 : -1;
    const double outer = outer_level(figures, code_msb, code_lsb);
    const double inner = inner_level(figures, code_msb, code_lsb);
    LevelErrors errors;
    errors.outer_v = outer - figures.taps.outer_v;
    errors.inner_v = inner - figures.taps.inner_v;
    errors.outer_step_v = outer_step(figures, code_msb, code_lsb);
    errors.inner_step_v = std::fabs(inner_level(figures, code_msb, code_lsb + lsb_step) - inner);
    return errors;
}

double model_rlm(const BlockFigures& figures, int code_msb, int code_lsb) {
    try {
        return ribtx4::level_mismatch_ratio(far_levels(figures.levels, code_msb, code_lsb));
    } catch (const std::invalid_argument&) {
        return 0;
    }
}

std::string codes_text(int msb, int lsb) { return std::to_string(msb) + "/" + std::to_string(lsb); }

std::string fixed(double value, int digits) {
    std::ostringstream text;
    text.setf(std::ios::fixed);
    text.precision(digits);
    text << value;
    return text.str();
}

// Case settings, every key checked
struct Reference {
    bool given = false;
    std::optional<double> diff_tau_s;
    std::optional<double> common_tau_s;
    std::optional<double> settle_s;
    double decision_delay_s = 0;
};

struct Scenario {
    std::string kind = "train";
    double noise_rms_v = 0;
    std::vector<std::uint64_t> seeds = {1};
    bool swap_ignored = false;
    double decision_delay_s = 0;
    int idle_word_clocks = ::idle_word_clocks;
    std::string upset_state;
    std::vector<std::vector<int>> upsets;
    std::string drop_state;
    std::vector<int> drop_after_word_clocks;
    std::vector<std::uint32_t> data_words;
    Reference reference;
};

void check_keys(const json& value, const std::set<std::string>& known, const std::string& what) {
    if (!value.is_object())
        throw std::runtime_error(what + " is not an object");
    for (auto item = value.begin(); item != value.end(); ++item)
        if (!known.count(item.key()))
            throw std::runtime_error("unknown " + what + " key " + item.key());
}

Scenario read_scenario(const json& value) {
    check_keys(value,
               {"kind", "noise_rms_v", "seeds", "seed_count", "swap_ignored", "decision_delay_s", "idle_word_clocks",
                "upset_state", "upsets", "drop_state", "drop_after_word_clocks", "data_words", "reference"},
               "scenario");
    Scenario scenario;
    scenario.kind = value.value("kind", scenario.kind);
    scenario.noise_rms_v = value.value("noise_rms_v", 0.0);
    if (value.contains("seeds"))
        scenario.seeds = value.at("seeds").get<std::vector<std::uint64_t>>();
    if (value.contains("seed_count")) {
        scenario.seeds.clear();
        for (std::uint64_t seed = 1; seed <= value.at("seed_count").get<std::uint64_t>(); ++seed)
            scenario.seeds.push_back(seed);
    }
    scenario.swap_ignored = value.value("swap_ignored", false);
    scenario.decision_delay_s = value.value("decision_delay_s", 0.0);
    scenario.idle_word_clocks = value.value("idle_word_clocks", scenario.idle_word_clocks);
    scenario.upset_state = value.value("upset_state", std::string());
    if (value.contains("upsets"))
        scenario.upsets = value.at("upsets").get<std::vector<std::vector<int>>>();
    scenario.drop_state = value.value("drop_state", std::string());
    if (value.contains("drop_after_word_clocks"))
        scenario.drop_after_word_clocks = value.at("drop_after_word_clocks").get<std::vector<int>>();
    if (value.contains("data_words"))
        scenario.data_words = value.at("data_words").get<std::vector<std::uint32_t>>();
    if (value.contains("reference")) {
        const json& reference = value.at("reference");
        check_keys(reference, {"diff_tau_s", "common_tau_s", "settle_s", "decision_delay_s"}, "reference");
        scenario.reference.given = true;
        if (reference.contains("diff_tau_s"))
            scenario.reference.diff_tau_s = reference.at("diff_tau_s").get<double>();
        if (reference.contains("common_tau_s"))
            scenario.reference.common_tau_s = reference.at("common_tau_s").get<double>();
        if (reference.contains("settle_s"))
            scenario.reference.settle_s = reference.at("settle_s").get<double>();
        scenario.reference.decision_delay_s = reference.value("decision_delay_s", 0.0);
    }
    if (scenario.seeds.empty())
        throw std::runtime_error("no seeds");
    return scenario;
}

void check_expectation_keys(const json& expect) {
    if (expect.empty())
        throw std::runtime_error("expectation is missing or empty");
    check_keys(expect,
               {"trained", "fault_flags", "codes_within", "half_step", "max_reset_to_trained_wclk",
                "max_idle_to_trained_wclk", "min_rlm", "flag", "no_flag", "pulled", "reference_codes",
                "full_training_on_wake", "corrected", "full_training", "valid_cleared", "gray_order", "state_after_drop"},
               "expectation");
}

// One finished training
struct Trial {
    bool trained = false;
    int reset_to_trained_wclk = -1;
    int idle_to_trained_wclk = -1;
    int fault_flags = 0;
    bool cal_timeout = false;
    bool trim_timeout = false;
    bool range_error = false;
    bool swap_error = false;
    int pulled_decisions = 0;  // level-trim decisions at a pulled comparator trim
    std::vector<std::string> reasons;
    Codes codes;
};

// Count of trainings judged at half a step, and of those within, by case group
struct HalfStepCount {
    int judged = 0;
    int within = 0;
};
std::map<std::string, HalfStepCount> half_step_counts;

// Check a training against its expectation
void judge(const BlockFigures& figures, const json& expect, const Trial& trial, const std::string& label,
           Outcome& outcome, HalfStepCount* count = nullptr, const Codes* reference = nullptr) {
    const Codes best = best_pair(figures);
    const double rlm = model_rlm(figures, trial.codes.msb, trial.codes.lsb);
    const PairFigures got = pair_figures(figures, trial.codes.msb, trial.codes.lsb);
    const PairFigures aim = pair_figures(figures, best.msb, best.lsb);
    const LevelErrors errors = level_errors(figures, trial.codes.msb, trial.codes.lsb);
    std::string reasons;
    for (const std::string& reason : trial.reasons)
        reasons += (reasons.empty() ? "" : ", ") + reason;
    outcome.note(label + "codes " + codes_text(trial.codes.msb, trial.codes.lsb) + " (best " +
                 codes_text(best.msb, best.lsb) + "), outer " + fixed(1e3 * got.outer_error_v, 2) + " mV (best " +
                 fixed(1e3 * aim.outer_error_v, 2) + ", step " + fixed(1e3 * aim.outer_step_v, 2) + "), ratio " +
                 fixed(got.ratio, 4) + " (best " + fixed(aim.ratio, 4) + ", step " + fixed(aim.ratio_step, 4) +
                 "), rlm " + fixed(rlm, 4) + " (best " + fixed(model_rlm(figures, best.msb, best.lsb), 4) +
                 "), reset to trained " + std::to_string(trial.reset_to_trained_wclk) + ", idle to trained " +
                 std::to_string(trial.idle_to_trained_wclk) + ", flags " + std::to_string(trial.fault_flags) +
                 (reasons.empty() ? "" : " (" + reasons + ")") +
                 (trial.pulled_decisions ? ", " + std::to_string(trial.pulled_decisions) + " pulled decisions" : "") +
                 (reference ? ", reference " + codes_text(reference->msb, reference->lsb) : ""));

    if (expect.contains("trained") && expect["trained"].get<bool>() != trial.trained)
        outcome.fail(label + (trial.trained ? "trained, not expected" : "not trained"));
    if (expect.contains("fault_flags") && expect["fault_flags"].get<int>() != trial.fault_flags)
        outcome.fail(label + std::to_string(trial.fault_flags) + " flags, expected " +
                     std::to_string(expect["fault_flags"].get<int>()));
    if (expect.contains("codes_within") && (!trial.trained || !errors.within(expect["codes_within"].get<int>())))
        outcome.fail(label + "levels more than " + std::to_string(expect["codes_within"].get<int>()) +
                     " code step from their taps");
    if (expect.value("half_step", false)) {
        const bool within = trial.trained && within_half_step(figures, trial.codes, best);
        if (count) {
            ++count->judged;
            count->within += within;
        }
        if (!within)
            outcome.fail(label + "outer level or ratio more than half a step beyond the best pair's");
    }
    if (expect.contains("max_reset_to_trained_wclk") &&
        (trial.reset_to_trained_wclk < 0 ||
         trial.reset_to_trained_wclk > expect["max_reset_to_trained_wclk"].get<int>()))
        outcome.fail(label + "reset to trained over its limit");
    if (expect.contains("max_idle_to_trained_wclk") &&
        (trial.idle_to_trained_wclk < 0 ||
         trial.idle_to_trained_wclk > expect["max_idle_to_trained_wclk"].get<int>()))
        outcome.fail(label + "idle to trained over its limit");
    if (expect.contains("min_rlm") && (!trial.trained || rlm < expect["min_rlm"].get<double>()))
        outcome.fail(label + "rlm below its limit");
    const auto raised = [&](const std::string& flag) {
        return flag == "any"            ? trial.fault_flags > 0
               : flag == "cal_timeout"  ? trial.cal_timeout
               : flag == "trim_timeout" ? trial.trim_timeout
               : flag == "range_error"  ? trial.range_error
               : flag == "swap_error"   ? trial.swap_error
                                        : throw std::runtime_error("unknown flag " + flag);
    };
    if (expect.contains("flag") && !raised(expect["flag"].get<std::string>()))
        outcome.fail(label + expect["flag"].get<std::string>() + " not raised");
    if (expect.contains("no_flag") && raised(expect["no_flag"].get<std::string>()))
        outcome.fail(label + expect["no_flag"].get<std::string>() + " raised");
    if (expect.contains("pulled") && expect["pulled"].get<bool>() != (trial.pulled_decisions > 0))
        outcome.fail(label + (trial.pulled_decisions > 0 ? "comparator trim pulled, not expected"
                                                         : "comparator trim never pulled"));
    if (expect.contains("reference_codes")) {
        if (!reference)
            throw std::runtime_error("reference_codes needs a reference in the scenario");
        const std::string wanted = expect["reference_codes"].get<std::string>();
        const bool same = trial.trained && trial.codes.msb == reference->msb && trial.codes.lsb == reference->lsb;
        if (wanted != "same" && wanted != "different")
            throw std::runtime_error("reference_codes must be same or different");
        if (wanted == "same" && !same)
            outcome.fail(label + "codes differ from the reference's");
        if (wanted == "different" && same)
            outcome.fail(label + "codes equal the reference's although a mis-trim was expected");
    }
}

TransmitterOptions transmitter_options(const Scenario& scenario, std::uint64_t seed) {
    TransmitterOptions options;
    options.seed = seed;
    options.noise_rms_v = scenario.noise_rms_v;
    options.swap_ignored = scenario.swap_ignored;
    options.decision_delay_s = scenario.decision_delay_s;
    return options;
}

bool any_flag(const LogicOutputs& outputs) {
    return outputs.cal_timeout || outputs.trim_timeout || outputs.range_error || outputs.swap_error;
}

bool is_state(const LogicOutputs& outputs, SequencerState state) {
    return outputs.state == static_cast<int>(state);
}

// Steps to TRAINED or a flag; notes whether SETTLE was passed on the way
struct Run {
    int word_clocks = -1;
    bool through_settle = false;
    bool trained_early = false;  // trained asserted outside TRAINED
};

Run run_to_trained(Transmitter& transmitter) {
    Run run;
    for (int count = 1; count <= limit_word_clocks; ++count) {
        transmitter.step();
        const LogicOutputs& out = transmitter.outputs();
        for (const LogicOutputs& cycle : transmitter.cycles())
            if (cycle.trained && !is_state(cycle, SequencerState::trained))
                run.trained_early = true;
        run.through_settle = run.through_settle || is_state(out, SequencerState::settle);
        if (out.trained && is_state(out, SequencerState::trained)) {
            run.word_clocks = count;
            return run;
        }
        if (any_flag(out))
            return run;
    }
    return run;
}

Trial trial_from(const Transmitter& transmitter, const Run& run) {
    Trial trial;
    const LogicOutputs& out = transmitter.outputs();
    trial.trained = run.word_clocks > 0;
    trial.reset_to_trained_wclk = run.word_clocks;
    trial.cal_timeout = out.cal_timeout;
    trial.trim_timeout = out.trim_timeout;
    trial.range_error = out.range_error;
    trial.swap_error = out.swap_error;
    trial.reasons = transmitter.model_flags();
    trial.fault_flags = out.cal_timeout + out.trim_timeout + out.range_error + out.swap_error +
                        static_cast<int>(trial.reasons.size());
    trial.codes = {out.trim_m, out.trim_l};

    // Level-trim decisions taken away from the calibrated trim code
    int calibrated = -1;
    for (const Decision& decision : transmitter.decisions()) {
        if (decision.shorted)
            calibrated = -1;
        else if (calibrated < 0)
            calibrated = decision.trim;
        else if (decision.trim != calibrated)
            ++trial.pulled_decisions;
    }
    return trial;
}

BlockFigures reference_figures(const BlockFigures& figures, const Reference& reference) {
    BlockFigures changed = figures;
    if (reference.diff_tau_s)
        changed.lag.diff_tau_s = *reference.diff_tau_s;
    if (reference.common_tau_s)
        changed.lag.common_tau_s = *reference.common_tau_s;
    if (reference.settle_s)
        changed.lag.settle_s = *reference.settle_s;
    return changed;
}

// Reset to trained on the transmitter, then idle and wake
Trial train_transmitter(const BlockFigures& figures, const TransmitterOptions& options, int idle) {
    Transmitter transmitter(figures, options);
    transmitter.set_link_en(true);
    transmitter.reset();
    const Run run = run_to_trained(transmitter);
    Trial trial = trial_from(transmitter, run);
    if (run.word_clocks > 0) {
        transmitter.set_link_en(false);
        for (int i = 0; i < idle; ++i)
            transmitter.step();
        transmitter.set_link_en(true);
        const Run wake = run_to_trained(transmitter);
        trial.idle_to_trained_wclk = wake.word_clocks;
        if (wake.through_settle)
            trial.reasons.push_back("wake went through SETTLE");
    }
    return trial;
}

// Training, through the model's API or on the transmitter where the case
// needs the comparator or the decisions
Outcome run_training(const BlockFigures& figures, const Scenario& scenario, const json& expect,
                     HalfStepCount& count) {
    Outcome outcome;
    const bool on_transmitter = scenario.swap_ignored || scenario.decision_delay_s > 0 || scenario.reference.given ||
                                expect.contains("pulled");
    int within = 0;
    for (const std::uint64_t seed : scenario.seeds) {
        Trial trial;
        if (on_transmitter) {
            trial = train_transmitter(figures, transmitter_options(scenario, seed), scenario.idle_word_clocks);
        } else {
            TrainingOptions options;
            options.seed = seed;
            options.noise_rms_v = scenario.noise_rms_v;
            options.idle_word_clocks = scenario.idle_word_clocks;
            options.limit_word_clocks = limit_word_clocks;
            const TrainingResult result = train(figures, options);
            trial.trained = result.trained;
            trial.reset_to_trained_wclk = result.reset_to_trained_wclk;
            trial.idle_to_trained_wclk = result.idle_to_trained_wclk;
            trial.fault_flags = result.fault_flags;
            trial.cal_timeout = result.cal_timeout;
            trial.trim_timeout = result.trim_timeout;
            trial.range_error = result.range_error;
            trial.swap_error = result.swap_error;
            trial.reasons = result.flag_reasons;
            trial.codes = {result.code_msb, result.code_lsb};
        }

        const std::string label = scenario.seeds.size() > 1 ? "seed " + std::to_string(seed) + ": " : "";

        // Reference codes: the same table and seed with the reference's lag or delay
        // A reference that does not train fails the case, because the logic under test then
        // has no codes to be held to; it is not a bench that cannot run.
        std::optional<Codes> reference;
        if (scenario.reference.given) {
            TransmitterOptions options = transmitter_options(scenario, seed);
            options.decision_delay_s = scenario.reference.decision_delay_s;
            const Trial base =
                train_transmitter(reference_figures(figures, scenario.reference), options, scenario.idle_word_clocks);
            if (!base.trained) {
                outcome.fail(label + "the reference training on the same table did not reach TRAINED");
                continue;
            }
            reference = base.codes;
        }

        Outcome seed_outcome;
        const int judged_before = count.within;
        judge(figures, expect, trial, label, seed_outcome, &count, reference ? &*reference : nullptr);
        within += count.within - judged_before;
        // Print every seed of a short list, only the failing ones of a long one
        if (scenario.seeds.size() > 8) {
            if (!seed_outcome.passed)
                outcome.fail(seed_outcome.detail);
        } else {
            outcome.passed = outcome.passed && seed_outcome.passed;
            outcome.note(seed_outcome.detail);
        }
    }
    if (scenario.seeds.size() > 8)
        outcome.note(std::to_string(scenario.seeds.size()) + " seeds");
    if (expect.value("half_step", false))
        outcome.note(std::to_string(within) + " of " + std::to_string(scenario.seeds.size()) +
                     " trainings within half a step of the best pair");
    return outcome;
}

// Valid bit of the held code word, and whether the word is consistent
bool held_valid(std::uint32_t word) { return (word >> 21) & 1; }

bool held_consistent(std::uint32_t word) {
    int syndrome = 0;
    for (int position = 1; position < Logic::held_word_bits; ++position)
        if ((word >> position) & 1)
            syndrome ^= position;
    return syndrome == 0 && __builtin_parity(word) == 0;
}

// Train, upset held code bits in TRAINED or in IDLE, and follow the logic
Outcome run_held_code_upset(const BlockFigures& figures, const Scenario& scenario, const json& expect) {
    Outcome outcome;
    if (scenario.upsets.empty())
        throw std::runtime_error("no upsets");
    if (scenario.upset_state != "TRAINED" && scenario.upset_state != "IDLE")
        throw std::runtime_error("upset_state must be TRAINED or IDLE");
    for (const std::vector<int>& bits : scenario.upsets) {
        std::string label = "bits";
        for (const int bit : bits)
            label += " " + std::to_string(bit);
        label += ": ";
        Transmitter transmitter(figures, transmitter_options(scenario, scenario.seeds.front()));
        transmitter.set_link_en(true);
        transmitter.reset();
        const Run first = run_to_trained(transmitter);
        if (first.word_clocks < 0) {
            outcome.fail(label + "first training did not finish");
            continue;
        }
        const Codes trained = {transmitter.outputs().trim_m, transmitter.outputs().trim_l};
        const int trained_comparator = transmitter.outputs().comp_trim;

        if (scenario.upset_state == "TRAINED") {
            for (int i = 0; i < 20; ++i)
                transmitter.step();
            for (const int bit : bits)
                transmitter.flip_held_code_bit(bit);

            // Follow TRAINED for a while: a single upset keeps it, a double one trains again
            bool left = false;
            bool through_settle = false;
            for (int i = 0; i < 40; ++i) {
                transmitter.step();
                for (const LogicOutputs& cycle : transmitter.cycles())
                    left = left || !cycle.trained || !is_state(cycle, SequencerState::trained);
                through_settle = through_settle || is_state(transmitter.outputs(), SequencerState::settle);
            }
            Run again;
            if (left)
                again = run_to_trained(transmitter);
            Trial trial = trial_from(transmitter, again);
            trial.trained = !left || again.word_clocks > 0;
            trial.reset_to_trained_wclk = first.word_clocks;
            judge(figures, expect, trial, label, outcome);
            if (expect.value("corrected", false)) {
                if (left)
                    outcome.fail(label + "left TRAINED after a single upset");
                if (transmitter.outputs().trim_m != trained.msb || transmitter.outputs().trim_l != trained.lsb ||
                    !held_consistent(transmitter.held_word()) || !held_valid(transmitter.held_word()))
                    outcome.fail(label + "held codes not restored");
            }
            if (expect.value("full_training", false) && !(left && through_settle))
                outcome.fail(label + "no full training after the upset");
            continue;
        }

        // Upset in IDLE, let the check act, then wake
        transmitter.set_link_en(false);
        for (int i = 0; i < scenario.idle_word_clocks; ++i)
            transmitter.step();
        for (const int bit : bits)
            transmitter.flip_held_code_bit(bit);
        for (int i = 0; i < 10; ++i)
            transmitter.step();
        const std::uint32_t word = transmitter.held_word();
        if (!held_consistent(word))
            outcome.fail(label + "held code word still inconsistent after 10 word clocks in IDLE");
        if (expect.contains("valid_cleared") && expect["valid_cleared"].get<bool>() == held_valid(word))
            outcome.fail(label + (held_valid(word) ? "valid bit kept in IDLE" : "valid bit cleared in IDLE"));
        transmitter.set_link_en(true);
        const Run wake = run_to_trained(transmitter);
        Trial trial = trial_from(transmitter, wake);
        trial.reset_to_trained_wclk = first.word_clocks;
        trial.idle_to_trained_wclk = wake.word_clocks;
        judge(figures, expect, trial, label, outcome);
        if (expect.value("full_training_on_wake", false) && !wake.through_settle)
            outcome.fail(label + "woke on the upset codes without a full training");
        if (expect.value("corrected", false) &&
            (wake.through_settle || trial.codes.msb != trained.msb || trial.codes.lsb != trained.lsb ||
             transmitter.outputs().comp_trim != trained_comparator))
            outcome.fail(label + "did not wake on the corrected codes");
        if (wake.trained_early)
            outcome.fail(label + "trained asserted outside TRAINED");
    }
    return outcome;
}

// Step to a state; returns the word clocks taken, or -1
int step_into(Transmitter& transmitter, SequencerState state) {
    for (int count = 1; count <= limit_word_clocks; ++count) {
        transmitter.step();
        if (is_state(transmitter.outputs(), state))
            return count;
    }
    return -1;
}

// Drop link_en at points of one state, then raise it again
Outcome run_link_drop(const BlockFigures& figures, const Scenario& scenario, const json& expect) {
    Outcome outcome;
    static const std::array<std::pair<const char*, SequencerState>, 5> states = {{
        {"SETTLE", SequencerState::settle},
        {"COMP_CAL", SequencerState::comp_cal},
        {"LEVEL_TRIM", SequencerState::level_trim},
        {"WAKE", SequencerState::wake},
        {"FAULT", SequencerState::fault},
    }};
    auto found = std::find_if(states.begin(), states.end(),
                              [&](const auto& entry) { return scenario.drop_state == entry.first; });
    if (found == states.end())
        throw std::runtime_error("unknown drop_state " + scenario.drop_state);
    if (scenario.drop_after_word_clocks.empty())
        throw std::runtime_error("no drop_after_word_clocks");
    const std::string state_after = expect.value("state_after_drop", std::string("OFF"));

    for (const int after : scenario.drop_after_word_clocks) {
        const std::string label = scenario.drop_state + "+" + std::to_string(after) + ": ";
        Transmitter transmitter(figures, transmitter_options(scenario, scenario.seeds.front()));
        transmitter.set_link_en(true);
        transmitter.reset();

        // A wake needs a training and an idle first
        if (found->second == SequencerState::wake) {
            if (run_to_trained(transmitter).word_clocks < 0) {
                outcome.fail(label + "first training did not finish");
                continue;
            }
            transmitter.set_link_en(false);
            for (int i = 0; i < scenario.idle_word_clocks; ++i)
                transmitter.step();
            transmitter.set_link_en(true);
        }

        // Step into the state, then on to the drop point
        if (step_into(transmitter, found->second) < 0) {
            outcome.fail(label + "state never entered");
            continue;
        }
        bool left = false;
        for (int count = 1; count < after; ++count) {
            transmitter.step();
            left = left || !is_state(transmitter.outputs(), found->second);
        }
        if (left) {
            outcome.fail(label + "state left before the drop point");
            continue;
        }

        // Drop link_en: trained stays low and the sequencer goes to its resting state.
        // link_en reaches the sequencer three word clocks late, through its
        // synchroniser and the step register, so a wake that ends inside them
        // may still show TRAINED.
        transmitter.set_link_en(false);
        bool trained_while_down = false;
        for (int i = 0; i < scenario.idle_word_clocks; ++i) {
            transmitter.step();
            if (i >= 3)
                trained_while_down = trained_while_down || transmitter.outputs().trained;
        }
        if (trained_while_down)
            outcome.fail(label + "trained asserted while link_en was low");
        if (transmitter.outputs().driver_en)
            outcome.fail(label + "driver enabled while link_en was low");
        if (state_name(transmitter.outputs().state) != state_after)
            outcome.fail(label + "state " + state_name(transmitter.outputs().state) + " after the drop, not " +
                         state_after);

        // Raise link_en again; the flags of a fault hold until the new training starts
        transmitter.set_link_en(true);
        bool settled_first = false;
        for (int i = 0; i < 8 && (is_state(transmitter.outputs(), SequencerState::off) ||
                                  is_state(transmitter.outputs(), SequencerState::idle));
             ++i) {
            transmitter.step();
            settled_first = settled_first || is_state(transmitter.outputs(), SequencerState::settle);
        }
        Run wake = run_to_trained(transmitter);
        wake.through_settle = wake.through_settle || settled_first;
        Trial trial = trial_from(transmitter, wake);
        trial.reset_to_trained_wclk = -1;
        trial.idle_to_trained_wclk = wake.word_clocks;
        json checks = expect;
        checks.erase("max_reset_to_trained_wclk");
        checks.erase("state_after_drop");
        judge(figures, checks, trial, label, outcome);
        if (expect.value("full_training_on_wake", false) && !wake.through_settle)
            outcome.fail(label + "woke without a full training");
        if (expect.contains("full_training_on_wake") && !expect["full_training_on_wake"].get<bool>() &&
            wake.through_settle)
            outcome.fail(label + "trained fully where the held codes should wake");
        if (wake.trained_early)
            outcome.fail(label + "trained asserted outside TRAINED");
    }
    return outcome;
}

// Reset at points of the level trim, then train from the start
Outcome run_reset_during(const BlockFigures& figures, const Scenario& scenario, const json& expect) {
    Outcome outcome;
    if (scenario.drop_after_word_clocks.empty())
        throw std::runtime_error("no drop_after_word_clocks");
    const Trial base = train_transmitter(figures, transmitter_options(scenario, scenario.seeds.front()),
                                         scenario.idle_word_clocks);
    for (const int after : scenario.drop_after_word_clocks) {
        const std::string label = "reset at LEVEL_TRIM+" + std::to_string(after) + ": ";
        Transmitter transmitter(figures, transmitter_options(scenario, scenario.seeds.front()));
        transmitter.set_link_en(true);
        transmitter.reset();
        if (step_into(transmitter, SequencerState::level_trim) < 0) {
            outcome.fail(label + "LEVEL_TRIM never entered");
            continue;
        }
        for (int count = 1; count < after; ++count)
            transmitter.step();
        transmitter.reset();
        const Run run = run_to_trained(transmitter);
        Trial trial = trial_from(transmitter, run);
        judge(figures, expect, trial, label, outcome, nullptr, &base.codes);
        if (!run.through_settle)
            outcome.fail(label + "trained without passing SETTLE");
    }
    return outcome;
}

// Data words out on msb and lsb in Gray order, logic output bit k in UI k
Outcome run_gray_map(const BlockFigures& figures, const Scenario& scenario, const json& expect) {
    Outcome outcome;
    if (!expect.value("gray_order", false))
        throw std::runtime_error("gray_map needs the expectation gray_order");
    if (scenario.data_words.size() < 4)
        throw std::runtime_error("gray_map needs at least four data words");
    Transmitter transmitter(figures, transmitter_options(scenario, scenario.seeds.front()));
    transmitter.set_link_en(true);
    transmitter.reset();
    if (run_to_trained(transmitter).word_clocks < 0) {
        outcome.fail("training did not finish");
        return outcome;
    }

    // Send the words, then zeros while the last ones leave
    std::vector<std::pair<int, int>> sent;
    std::vector<std::pair<int, int>> expected;
    for (size_t i = 0; i < scenario.data_words.size() + 6; ++i) {
        const std::uint32_t word = i < scenario.data_words.size() ? scenario.data_words[i] : 0;
        transmitter.set_data(word);
        transmitter.step();
        for (const LogicOutputs& cycle : transmitter.cycles())
            sent.push_back({cycle.msb, cycle.lsb});
        if (!is_state(transmitter.outputs(), SequencerState::trained))
            outcome.fail("left TRAINED while sending");
    }
    for (const std::uint32_t word : scenario.data_words)
        for (int half = 0; half < 2; ++half) {
            int msb = 0;
            int lsb = 0;
            for (int k = 0; k < 8; ++k) {
                const int symbol = 8 * half + k;
                const int level = ribtx4::gray_to_level((word >> (2 * symbol)) & 1, (word >> (2 * symbol + 1)) & 1);
                msb |= (level >> 1) << k;
                lsb |= (level & 1) << k;
            }
            expected.push_back({msb, lsb});
        }

    // Find the latency at which every word matches
    int latency = -1;
    for (size_t lag = 0; lag + expected.size() <= sent.size() && latency < 0; ++lag)
        if (std::equal(expected.begin(), expected.end(), sent.begin() + lag))
            latency = static_cast<int>(lag);
    if (latency < 0)
        outcome.fail("no latency at which the " + std::to_string(scenario.data_words.size()) +
                     " words come out in Gray order");
    else
        outcome.note(std::to_string(scenario.data_words.size()) + " words in Gray order, " +
                     std::to_string(latency) + " ck250 cycles after the word is applied");
    return outcome;
}

Outcome run_case(const BlockFigures& figures, const json& entry) {
    const Scenario scenario = read_scenario(entry.at("scenario"));
    const json& expect = entry.at("expect");
    check_expectation_keys(expect);
    HalfStepCount& count = half_step_counts[entry.value("group", std::string("other"))];
    if (scenario.kind == "train")
        return run_training(figures, scenario, expect, count);
    if (scenario.kind == "held_code_upset")
        return run_held_code_upset(figures, scenario, expect);
    if (scenario.kind == "link_drop")
        return run_link_drop(figures, scenario, expect);
    if (scenario.kind == "reset_during")
        return run_reset_during(figures, scenario, expect);
    if (scenario.kind == "gray_map")
        return run_gray_map(figures, scenario, expect);
    throw std::runtime_error("unknown scenario kind " + scenario.kind);
}

// Icarus reset test of tx_logic; returns the unknown outputs, or -1 when it cannot run
int run_reset_test() {
    std::string pattern = (fs::temp_directory_path() / "ribtx4_reset_XXXXXX").string();
    if (mkdtemp(pattern.data()) == nullptr)
        return -1;
    const fs::path folder = pattern;
    const std::string log = (folder / "check.log").string();
    const std::string command = "tests/logic/check_logic.sh reset " + folder.string() + " > " + log + " 2>&1";
    std::cout << "logic bench: reset test in Icarus (tests/logic/check_logic.sh reset)" << std::endl;
    const int status = std::system(command.c_str());

    // Take its figure; echo its other lines without their own figures
    const std::string key = "reset_unknown_outputs = ";
    int unknown = -1;
    std::ifstream file(log);
    for (std::string line; std::getline(file, line);) {
        if (line.rfind(key, 0) == 0) {
            unknown = std::stoi(line.substr(key.size()));
            continue;
        }
        for (auto equals = line.find(" = "); equals != std::string::npos; equals = line.find(" = "))
            line.replace(equals, 3, ": ");
        std::cout << "  " << line << "\n";
    }
    std::error_code ignored;
    fs::remove_all(folder, ignored);
    if (unknown < 0)
        std::cout << "logic bench: the reset test gave no result (exit status " << status << ")" << std::endl;
    return unknown;
}

}  // namespace

int main(int argc, char** argv) {
    std::cout << std::unitbuf;
    if (argc > 3 || (argc > 1 && std::string(argv[1]) == "--help")) {
        std::cout << "usage: ribtx4_logic_bench [case folder [name part]] (from the project's root)\n";
        return 2;
    }
    const fs::path folder = argc > 1 ? argv[1] : "tests/cases/logic";
    const std::string only = argc > 2 ? argv[2] : "";
    std::vector<fs::path> files;
    if (fs::is_directory(folder))
        for (const auto& entry : fs::directory_iterator(folder))
            if (entry.path().extension() == ".json")
                files.push_back(entry.path());
    std::sort(files.begin(), files.end());
    if (files.empty()) {
        std::cout << "logic bench: no case tables in " << folder.string() << " (run from the project's root)\n";
        return 1;
    }

    int cases = 0;
    std::vector<std::string> misses;
    std::vector<std::string> listed_misses;
    bool unrunnable = false;
    for (const fs::path& path : files) {
        std::cout << "logic bench: tables " << path.string() << std::endl;
        json root;
        BlockFigures figures;
        try {
            std::ifstream file(path);
            file >> root;
            figures = read_figures(path.string());
            if (!root.contains("cases") || !root["cases"].is_array() || root["cases"].empty())
                throw std::runtime_error("no cases");
        } catch (const std::exception& error) {
            std::cout << "case file " << path.filename().string() << ": cannot run: " << error.what() << std::endl;
            misses.push_back(path.filename().string() + " (cannot run)");
            ++cases;
            unrunnable = true;
            continue;
        }
        for (const json& entry : root["cases"]) {
            const std::string name = entry.value("name", path.stem().string() + " (unnamed)");
            if (name.find(only) == std::string::npos)
                continue;
            ++cases;
            Outcome outcome;
            try {
                outcome = run_case(figures, entry);
            } catch (const std::exception& error) {
                outcome.fail(std::string("cannot run: ") + error.what());
                unrunnable = true;
            }
            std::cout << "case " << name << ": " << (outcome.passed ? "pass" : "FAIL") << "\n  "
                      << outcome.detail << std::endl;

            // A listed miss fails as recorded; one that starts to pass must leave the list
            const std::string listed = entry.value("listed_miss", "");
            if (!listed.empty() && !outcome.passed) {
                listed_misses.push_back(name + " (" + listed + ")");
                continue;
            }
            if (!listed.empty())
                std::cout << "  this listed miss now passes: take it off the list" << std::endl;
            if (!outcome.passed || !listed.empty())
                misses.push_back(name);
        }
    }

    std::cout << "logic bench: failed cases";
    if (misses.empty())
        std::cout << ": none\n";
    else
        for (const std::string& miss : misses)
            std::cout << "\n  " << miss;
    std::cout << "\nlogic bench: listed misses, failing as recorded";
    if (listed_misses.empty())
        std::cout << ": none\n";
    else
        for (const std::string& miss : listed_misses)
            std::cout << "\n  " << miss;
    std::cout << std::endl;

    std::cout << "logic bench: trainings within half a step of their table's best pair, by group\n";
    for (const auto& [group, count] : half_step_counts)
        if (count.judged > 0)
            std::cout << "  " << group << ": " << count.within << " of " << count.judged << "\n";
    std::cout << std::flush;

    const int unknown = run_reset_test();
    std::cout << "failures = " << misses.size() << "\n";
    std::cout << "cases = " << cases << "\n";
    std::cout << "listed_misses = " << listed_misses.size() << "\n";
    if (unknown >= 0)
        std::cout << "reset_unknown_outputs = " << unknown << "\n";
    if (unknown < 0 || unrunnable) {
        std::cout << "logic bench: a simulation could not run" << std::endl;
        return 1;
    }
    return 0;
}
