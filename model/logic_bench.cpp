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
#include <memory>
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

// Code pair whose mean levels best meet their taps
Codes nearest_codes(const BlockFigures& figures) {
    Codes best;
    double best_error = INFINITY;
    for (int m = 0; m < code_count; ++m)
        for (int l = 0; l < code_count; ++l) {
            const double error = std::pow(outer_level(figures, m, l) / figures.taps.outer_v - 1, 2) +
                                 std::pow(inner_level(figures, m, l) / figures.taps.inner_v - 1, 2);
            if (error < best_error) {
                best_error = error;
                best = {m, l};
            }
        }
    return best;
}

// Distance of each mean level from its tap, against one step of the code that
// trims it: the common code for the outer levels, the LSB code for the inner.
// The two codes act on both levels, so a pair can sit two codes from the
// nearest pair and still hold each level within one step of its tap.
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
    const int common_step = code_msb < code_count - 1 && code_lsb < code_count - 1 ? 1 : -1;
    const int lsb_step = code_lsb < code_count - 1 ? 1 : -1;
    const double outer = outer_level(figures, code_msb, code_lsb);
    const double inner = inner_level(figures, code_msb, code_lsb);
    LevelErrors errors;
    errors.outer_v = outer - figures.taps.outer_v;
    errors.inner_v = inner - figures.taps.inner_v;
    errors.outer_step_v = std::fabs(outer_level(figures, code_msb + common_step, code_lsb + common_step) - outer);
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
struct Scenario {
    std::string kind = "train";
    double noise_rms_v = 0;
    std::vector<std::uint64_t> seeds = {1};
    LogicBuild build = LogicBuild::standard;
    bool swap_ignored = false;
    int idle_word_clocks = ::idle_word_clocks;
    std::vector<int> upset_bits;
    std::string drop_state;
    std::vector<int> drop_after_word_clocks;
    std::vector<std::uint32_t> data_words;
};

Scenario read_scenario(const json& value) {
    static const std::set<std::string> known = {"kind",         "noise_rms_v", "seeds",      "seed_count",
                                                "build",        "swap_ignored", "idle_word_clocks",
                                                "upset_bits",   "drop_state",  "drop_after_word_clocks",
                                                "data_words"};
    if (!value.is_object())
        throw std::runtime_error("scenario is not an object");
    for (auto item = value.begin(); item != value.end(); ++item)
        if (!known.count(item.key()))
            throw std::runtime_error("unknown scenario key " + item.key());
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
    const std::string build = value.value("build", std::string("standard"));
    if (build != "standard" && build != "half_wait")
        throw std::runtime_error("unknown build " + build);
    scenario.build = build == "half_wait" ? LogicBuild::half_wait : LogicBuild::standard;
    scenario.swap_ignored = value.value("swap_ignored", false);
    scenario.idle_word_clocks = value.value("idle_word_clocks", scenario.idle_word_clocks);
    if (value.contains("upset_bits"))
        scenario.upset_bits = value.at("upset_bits").get<std::vector<int>>();
    scenario.drop_state = value.value("drop_state", std::string());
    if (value.contains("drop_after_word_clocks"))
        scenario.drop_after_word_clocks = value.at("drop_after_word_clocks").get<std::vector<int>>();
    if (value.contains("data_words"))
        scenario.data_words = value.at("data_words").get<std::vector<std::uint32_t>>();
    if (scenario.seeds.empty())
        throw std::runtime_error("no seeds");
    return scenario;
}

void check_expectation_keys(const json& expect) {
    static const std::set<std::string> known = {"trained",        "fault_flags", "codes_within",
                                                "max_reset_to_trained_wclk", "max_idle_to_trained_wclk",
                                                "min_rlm",        "flag",        "mis_trim",
                                                "full_training_on_wake",     "gray_order"};
    if (!expect.is_object() || expect.empty())
        throw std::runtime_error("expectation is missing or empty");
    for (auto item = expect.begin(); item != expect.end(); ++item)
        if (!known.count(item.key()))
            throw std::runtime_error("unknown expectation key " + item.key());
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
    std::vector<std::string> reasons;
    Codes codes;
};

// Check a training against its expectation
void judge(const BlockFigures& figures, const json& expect, const Trial& trial, const std::string& label,
           Outcome& outcome) {
    const Codes nearest = nearest_codes(figures);
    const double rlm = model_rlm(figures, trial.codes.msb, trial.codes.lsb);
    const LevelErrors errors = level_errors(figures, trial.codes.msb, trial.codes.lsb);
    std::string reasons;
    for (const std::string& reason : trial.reasons)
        reasons += (reasons.empty() ? "" : ", ") + reason;
    outcome.note(label + "codes " + codes_text(trial.codes.msb, trial.codes.lsb) + " (nearest " +
                 codes_text(nearest.msb, nearest.lsb) + "), outer " + fixed(1e3 * errors.outer_v, 2) + " mV of " +
                 fixed(1e3 * errors.outer_step_v, 2) + ", inner " + fixed(1e3 * errors.inner_v, 2) + " mV of " +
                 fixed(1e3 * errors.inner_step_v, 2) + ", rlm " + fixed(rlm, 3) + ", reset to trained " +
                 std::to_string(trial.reset_to_trained_wclk) + ", idle to trained " +
                 std::to_string(trial.idle_to_trained_wclk) + ", flags " + std::to_string(trial.fault_flags) +
                 (reasons.empty() ? "" : " (" + reasons + ")"));

    if (expect.contains("trained") && expect["trained"].get<bool>() != trial.trained)
        outcome.fail(label + (trial.trained ? "trained, not expected" : "not trained"));
    if (expect.contains("fault_flags") && expect["fault_flags"].get<int>() != trial.fault_flags)
        outcome.fail(label + std::to_string(trial.fault_flags) + " flags, expected " +
                     std::to_string(expect["fault_flags"].get<int>()));
    if (expect.contains("codes_within") && (!trial.trained || !errors.within(expect["codes_within"].get<int>())))
        outcome.fail(label + "levels more than " + std::to_string(expect["codes_within"].get<int>()) +
                     " code step from their taps");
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
    if (expect.contains("flag")) {
        const std::string flag = expect["flag"].get<std::string>();
        const bool raised = flag == "any"            ? trial.fault_flags > 0
                            : flag == "cal_timeout"  ? trial.cal_timeout
                            : flag == "trim_timeout" ? trial.trim_timeout
                            : flag == "range_error"  ? trial.range_error
                                                     : throw std::runtime_error("unknown flag " + flag);
        if (!raised)
            outcome.fail(label + flag + " not raised");
    }
    if (expect.contains("mis_trim") && expect["mis_trim"].get<bool>()) {
        const bool mis_trimmed = !trial.trained || !errors.within(1) || rlm < 0.95;
        if (!mis_trimmed)
            outcome.fail(label + "trimmed correctly although a mis-trim was expected");
    }
}

// Training through the model's API
Outcome run_training(const BlockFigures& figures, const Scenario& scenario, const json& expect) {
    Outcome outcome;
    for (const std::uint64_t seed : scenario.seeds) {
        TrainingOptions options;
        options.seed = seed;
        options.noise_rms_v = scenario.noise_rms_v;
        options.idle_word_clocks = scenario.idle_word_clocks;
        options.limit_word_clocks = limit_word_clocks;
        options.build = scenario.build;
        if (scenario.swap_ignored)
            throw std::runtime_error("swap_ignored needs the transmitter runner");
        const TrainingResult result = train(figures, options);
        Trial trial;
        trial.trained = result.trained;
        trial.reset_to_trained_wclk = result.reset_to_trained_wclk;
        trial.idle_to_trained_wclk = result.idle_to_trained_wclk;
        trial.fault_flags = result.fault_flags;
        trial.cal_timeout = result.cal_timeout;
        trial.trim_timeout = result.trim_timeout;
        trial.range_error = result.range_error;
        trial.reasons = result.flag_reasons;
        trial.codes = {result.code_msb, result.code_lsb};
        const std::string label = scenario.seeds.size() > 1 ? "seed " + std::to_string(seed) + ": " : "";
        Outcome seed_outcome;
        judge(figures, expect, trial, label, seed_outcome);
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
    return outcome;
}

TransmitterOptions transmitter_options(const Scenario& scenario, std::uint64_t seed) {
    TransmitterOptions options;
    options.seed = seed;
    options.noise_rms_v = scenario.noise_rms_v;
    options.build = scenario.build;
    options.swap_ignored = scenario.swap_ignored;
    return options;
}

bool any_flag(const LogicOutputs& outputs) {
    return outputs.cal_timeout || outputs.trim_timeout || outputs.range_error;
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
    trial.reasons = transmitter.model_flags();
    trial.fault_flags = out.cal_timeout + out.trim_timeout + out.range_error +
                        static_cast<int>(trial.reasons.size());
    trial.codes = {out.trim_m, out.trim_l};
    return trial;
}

// Transmitter runs for a comparator with a dead swap
Outcome run_dead_swap(const BlockFigures& figures, const Scenario& scenario, const json& expect) {
    Outcome outcome;
    for (const std::uint64_t seed : scenario.seeds) {
        Transmitter transmitter(figures, transmitter_options(scenario, seed));
        transmitter.set_link_en(true);
        transmitter.reset();
        const Run run = run_to_trained(transmitter);
        judge(figures, expect, trial_from(transmitter, run), "", outcome);
    }
    return outcome;
}

// Train, upset one held code bit while idle, wake
Outcome run_held_code_upset(const BlockFigures& figures, const Scenario& scenario, const json& expect) {
    Outcome outcome;
    if (scenario.upset_bits.empty())
        throw std::runtime_error("no upset_bits");
    for (const int bit : scenario.upset_bits) {
        const std::string label = "bit " + std::to_string(bit) + ": ";
        Transmitter transmitter(figures, transmitter_options(scenario, scenario.seeds.front()));
        transmitter.set_link_en(true);
        transmitter.reset();
        const Run first = run_to_trained(transmitter);
        if (first.word_clocks < 0) {
            outcome.fail(label + "first training did not finish");
            continue;
        }
        transmitter.set_link_en(false);
        for (int i = 0; i < scenario.idle_word_clocks; ++i)
            transmitter.step();
        transmitter.flip_held_code_bit(bit);
        transmitter.set_link_en(true);
        const Run wake = run_to_trained(transmitter);
        Trial trial = trial_from(transmitter, wake);
        trial.reset_to_trained_wclk = first.word_clocks;
        trial.idle_to_trained_wclk = wake.word_clocks;
        judge(figures, expect, trial, label, outcome);
        if (expect.value("full_training_on_wake", false) && !wake.through_settle)
            outcome.fail(label + "woke on the upset codes without a full training");
        if (wake.trained_early)
            outcome.fail(label + "trained asserted outside TRAINED");
    }
    return outcome;
}

// Drop link_en at points of one training state, then wake
Outcome run_link_drop(const BlockFigures& figures, const Scenario& scenario, const json& expect) {
    Outcome outcome;
    static const std::array<std::pair<const char*, SequencerState>, 3> states = {{
        {"SETTLE", SequencerState::settle},
        {"COMP_CAL", SequencerState::comp_cal},
        {"LEVEL_TRIM", SequencerState::level_trim},
    }};
    auto found = std::find_if(states.begin(), states.end(),
                              [&](const auto& entry) { return scenario.drop_state == entry.first; });
    if (found == states.end())
        throw std::runtime_error("unknown drop_state " + scenario.drop_state);
    if (scenario.drop_after_word_clocks.empty())
        throw std::runtime_error("no drop_after_word_clocks");

    for (const int after : scenario.drop_after_word_clocks) {
        const std::string label = scenario.drop_state + "+" + std::to_string(after) + ": ";
        Transmitter transmitter(figures, transmitter_options(scenario, scenario.seeds.front()));
        transmitter.set_link_en(true);
        transmitter.reset();

        // Step into the state, then on to the drop point
        int entered = -1;
        bool left = false;
        for (int count = 0; count < limit_word_clocks; ++count) {
            transmitter.step();
            const bool inside = is_state(transmitter.outputs(), found->second);
            if (entered < 0 && inside)
                entered = count;
            if (entered >= 0 && !inside) {
                left = true;
                break;
            }
            if (entered >= 0 && count - entered + 1 >= after)
                break;
        }
        if (entered < 0 || left) {
            outcome.fail(label + (entered < 0 ? "state never entered" : "state left before the drop point"));
            continue;
        }

        // Drop link_en: the sequencer must go to OFF and keep trained low
        transmitter.set_link_en(false);
        bool trained_while_down = false;
        for (int i = 0; i < scenario.idle_word_clocks; ++i) {
            transmitter.step();
            trained_while_down = trained_while_down || transmitter.outputs().trained;
        }
        if (trained_while_down)
            outcome.fail(label + "trained asserted while link_en was low");
        if (!is_state(transmitter.outputs(), SequencerState::off))
            outcome.fail(label + "state " + state_name(transmitter.outputs().state) + " after the drop, not OFF");

        // Wake: a full training, never the half-trained codes
        transmitter.set_link_en(true);
        const Run wake = run_to_trained(transmitter);
        Trial trial = trial_from(transmitter, wake);
        trial.reset_to_trained_wclk = -1;
        trial.idle_to_trained_wclk = wake.word_clocks;
        json checks = expect;
        checks.erase("max_reset_to_trained_wclk");
        judge(figures, checks, trial, label, outcome);
        if (expect.value("full_training_on_wake", false) && !wake.through_settle)
            outcome.fail(label + "woke without a full training");
        if (wake.trained_early)
            outcome.fail(label + "trained asserted outside TRAINED");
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
    if (scenario.kind == "train")
        return scenario.swap_ignored ? run_dead_swap(figures, scenario, expect)
                                     : run_training(figures, scenario, expect);
    if (scenario.kind == "held_code_upset")
        return run_held_code_upset(figures, scenario, expect);
    if (scenario.kind == "link_drop")
        return run_link_drop(figures, scenario, expect);
    if (scenario.kind == "gray_map")
        return run_gray_map(figures, scenario, expect);
    throw std::runtime_error("unknown scenario kind " + scenario.kind);
}

// Icarus reset test of tx_logic; returns the unknown outputs, or -1 when it cannot run
int run_reset_test() {
    char pattern[] = "/tmp/ribtx4_reset_XXXXXX";
    if (mkdtemp(pattern) == nullptr)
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
