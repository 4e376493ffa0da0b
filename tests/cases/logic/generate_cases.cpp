// Logic bench case tables
//
// Generated tables, not simulated ones: each level is R (I_M +- I_L) with the
// corner's back-termination, the trim law I = I_nom (0.75 + 0.5 code/31) and
// the ladder's taps. Run build/bin/ribtx4_logic_cases from the project's root
// to rewrite tests/cases/logic/*.json.
#include <algorithm>
#include <array>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iomanip>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "model/analog.hpp"
#include "model/figures_json.hpp"
#include "model/logic.hpp"

using namespace ribtx4::model;
using json = nlohmann::ordered_json;

namespace {

constexpr double msb_tail_a = 3.6e-3;
constexpr double lsb_tail_a = 1.8e-3;
constexpr double termination_ohm = 100;
constexpr double far_load_ohm = 103;  // 3 ohm channel loop and the 100 ohm far end
constexpr double outer_tap_v = 0.25;
constexpr double inner_tap_v = 0.25 / 3;
constexpr double centre_tap_v = 0.9;
constexpr double trim_step_v = 0.040 / 31;  // comparator trim spanning +-20 mV
constexpr double word_clock_s = 8e-9;

// res_generic_po: +15 % (high) or -13 % (low), tc1 8.9e-4/K and tc2 8.4e-7/K2 from 27 C
struct Corner {
    const char* name;
    double process_factor;
    double temp_c;

    double resistance() const {
        const double delta = temp_c - 27;
        const double termination = termination_ohm * process_factor * (1 + 8.9e-4 * delta + 8.4e-7 * delta * delta);
        return termination * far_load_ohm / (termination + far_load_ohm);
    }
};

const std::vector<Corner> corners = {
    {"tt", 1.00, 27},
    {"ss_hot", 1.15, 125},
    {"ss_cold", 1.15, -50},
    {"ff_cold", 0.87, -50},
};

double trim_factor(double code) { return 0.75 + 0.5 * code / 31; }

struct TableSettings {
    double lsb_ratio = 1;       // LSB-to-MSB current ratio error
    double negative_scale = 1;  // negative levels' size against the positive ones
};

// Differential level of a symbol at the near end
double level_v(const Corner& corner, const TableSettings& settings, int symbol, int code_msb, int code_lsb) {
    const double msb = msb_tail_a * trim_factor(code_msb);
    const double lsb = lsb_tail_a * trim_factor(code_lsb) * settings.lsb_ratio;
    const double r = corner.resistance();
    const double magnitude = (symbol == 0 || symbol == 3) ? r * (msb + lsb) : r * (msb - lsb);
    return symbol >= 2 ? magnitude : -magnitude * settings.negative_scale;
}

// Tables are written to 0.1 uV
double rounded(double volts) { return std::round(volts * 1e7) / 1e7; }

BlockFigures nominal_figures(const Corner& corner, const TableSettings& settings) {
    BlockFigures figures;
    figures.corner = corner.name;
    figures.word_clock_s = word_clock_s;
    for (int s = 0; s < symbol_count; ++s)
        for (int k = 0; k < code_count; ++k) {
            const double msb_sweep = level_v(corner, settings, s, k, middle_code);
            const double lsb_sweep = level_v(corner, settings, s, middle_code, k);
            figures.levels.near_msb_sweep[s][k] = rounded(msb_sweep);
            figures.levels.near_lsb_sweep[s][k] = rounded(lsb_sweep);
            figures.levels.far_msb_sweep[s][k] = rounded(msb_sweep * 100 / far_load_ohm);
            figures.levels.far_lsb_sweep[s][k] = rounded(lsb_sweep * 100 / far_load_ohm);
            figures.levels.common_msb_sweep[s][k] = centre_tap_v;
            figures.levels.common_lsb_sweep[s][k] = centre_tap_v;
        }
    figures.taps = {outer_tap_v, inner_tap_v, centre_tap_v};
    figures.lag = {0.5, 12e-9, 0.3e-3, 15e-9, 0};
    for (int k = 0; k < code_count; ++k)
        figures.comparator.offset_by_code_v[k] = rounded(trim_step_v * (14 - k));
    for (const char* key : tap_keys)
        figures.comparator.trip_shift_v[key] = {0, 0};
    figures.comparator.trip_code = 14;
    figures.comparator.common_mode_gain_per_v = 3.0;
    figures.comparator.settle_s = 6e-9;
    figures.comparator.noise_rms_v = 0;
    figures.wake.enable_settle_s = 60e-9;
    return figures;
}

// Time until the outer level as the comparator sees it stays within 0.2 mV
// after a step of the common code, found with the model's own lag equations
double code_step_settling(const BlockFigures& figures, int from, int to) {
    const double dt = 0.1e-9;
    CodeLag lag(figures.lag);
    lag.change_codes(figures.levels, from, from, to, to);
    const double final_v = near_level(figures.levels, 3, to, to);
    const double gain = figures.comparator.common_mode_gain_per_v;
    double settled_at = 0;
    for (double t = dt; t < 2e-6; t += dt) {
        lag.advance(dt);
        const double seen = (final_v - lag.pending_level_v(3)) * (1 + gain * lag.common_mode_departure_v());
        if (std::fabs(seen - final_v) > 0.2e-3)
            settled_at = t;
    }
    return settled_at;
}

// Worst of the steps that the code-step transient makes, 16 to 24 and 16 to 17, to 0.1 ns
void measure_settling(BlockFigures& figures) {
    const double worst = std::max(code_step_settling(figures, 16, 24), code_step_settling(figures, 16, 17));
    figures.lag.settle_s = std::round(worst * 1e10) / 1e10;
}

void set_residual_offset(BlockFigures& figures, double residual_v) {
    for (int k = 0; k < code_count; ++k)
        figures.comparator.offset_by_code_v[k] = rounded(trim_step_v * (14 - k) + residual_v);
}

void set_trip_shift(BlockFigures& figures, double shift_v) {
    for (const char* key : tap_keys)
        figures.comparator.trip_shift_v[key] = {rounded(shift_v), rounded(-shift_v)};
}

// Continuous code at which level(code) crosses target, by bisection; may lie outside 0..31
double crossing_code(const std::function<double(double)>& level, double target) {
    double low = -40;
    double high = 71;
    const bool rising = level(high) > level(low);
    for (int i = 0; i < 80; ++i) {
        const double middle = 0.5 * (low + high);
        if ((level(middle) > target) == rising)
            high = middle;
        else
            low = middle;
    }
    return 0.5 * (low + high);
}

// Searches as the logic runs them, noise-free, on a decision that reads "high"
// above a continuous crossing code. A trip code is the lower code of the pair
// between which the decision flips, and each stage keeps the rounded-up mean
// of its four trip codes. Returns -1 where the logic raises range_error.
int successive_approximation(double crossing) {
    const auto high = [&](int code) { return code > crossing; };
    int result = 0;
    int value = 16;
    for (int bit = 4;; --bit) {
        const int kept = high(value) ? result : value;
        if (bit != 0) {
            result = kept;
            value = kept | (1 << (bit - 1));
            continue;
        }
        if (kept != 31 && kept != 0)
            return kept;
        if (kept == 31 ? !high(31) : high(0))
            return -1;
        return kept == 31 ? 30 : 0;
    }
}

int tracking(double crossing, int start, int lower_bound, int upper_bound) {
    const auto high = [&](int code) { return code > crossing; };
    const bool down = high(start);
    int value = start;
    for (int moves = 0;; ++moves) {
        if (moves > 0 && high(value) != down)
            return down ? value : value - 1;
        if (value == (down ? lower_bound : upper_bound))
            return -1;
        if (moves == 4)
            return down ? value - 1 : value;
        value += down ? -1 : 1;
    }
}

int rounded_up_mean(const std::vector<int>& trips) {
    int sum = 0;
    for (int trip : trips)
        sum += trip;
    return (sum + 3) / 4;
}

struct Emulation {
    bool in_range = true;
    double margin = 1e9;  // smallest distance of a search's crossing inside 0..31, in codes
};

// Training with trip shifts of +shift in swap low and -shift in swap high at every tap
Emulation emulate_training(const Corner& corner, double shift_v) {
    const auto outer = [&](double code_msb, double code_lsb) {
        return corner.resistance() *
               (msb_tail_a * trim_factor(code_msb) + lsb_tail_a * trim_factor(code_lsb));
    };
    const auto inner = [&](double code_msb, double code_lsb) {
        return corner.resistance() *
               (msb_tail_a * trim_factor(code_msb) - lsb_tail_a * trim_factor(code_lsb));
    };
    Emulation emulation;
    const auto note = [&](double crossing) {
        emulation.margin = std::min({emulation.margin, crossing, 31 - crossing});
    };
    const std::array<double, 4> targets = {shift_v, -shift_v, shift_v, -shift_v};

    // Common code, then the LSB code, by successive approximation
    std::vector<int> trips;
    for (double target : targets) {
        const double crossing = crossing_code([&](double c) { return outer(c, c); }, outer_tap_v + target);
        note(crossing);
        trips.push_back(successive_approximation(crossing));
    }
    if (std::count(trips.begin(), trips.end(), -1)) {
        emulation.in_range = false;
        return emulation;
    }
    const int common = rounded_up_mean(trips);
    trips.clear();
    for (double target : targets) {
        const double crossing =
            crossing_code([&](double l) { return -inner(common, l); }, -(inner_tap_v + target));
        note(crossing);
        trips.push_back(successive_approximation(crossing));
    }
    if (std::count(trips.begin(), trips.end(), -1)) {
        emulation.in_range = false;
        return emulation;
    }
    const int lsb = rounded_up_mean(trips);
    const int difference = lsb - common;

    // Tracking of the common code with the difference held, then of the LSB code
    trips.clear();
    for (double target : targets) {
        const double crossing =
            crossing_code([&](double c) { return outer(c, c + difference); }, outer_tap_v + target);
        trips.push_back(tracking(crossing, common, std::max(0, -difference), std::min(31, 31 - difference)));
    }
    if (std::count(trips.begin(), trips.end(), -1)) {
        emulation.in_range = false;
        return emulation;
    }
    const int refined = rounded_up_mean(trips);
    trips.clear();
    for (double target : targets) {
        const double crossing =
            crossing_code([&](double l) { return -inner(refined, l); }, -(inner_tap_v + target));
        trips.push_back(tracking(crossing, refined + difference, 0, 31));
    }
    emulation.in_range = !std::count(trips.begin(), trips.end(), -1);
    return emulation;
}

// Largest shift, in 10 uV steps, for which every search stays a quarter code inside the range
double absorbable_shift(const Corner& corner) {
    double shift = 0;
    while (true) {
        const Emulation next = emulate_training(corner, shift + 10e-6);
        if (!next.in_range || next.margin < 0.25)
            return shift;
        shift += 10e-6;
    }
}

// LSB level step at the inner taps near the trained codes, for "one code beyond"
double inner_code_step(const Corner& corner) {
    return corner.resistance() * lsb_tail_a * 0.5 / 31;
}

// Smallest shift from lowest on, in 10 uV steps, at which a search leaves the
// range. A larger shift can lower the kept common code, which brings the LSB
// trips back inside, so the first shift one step past the limit is not enough.
double shift_out_of_range(const Corner& corner, double lowest) {
    for (double shift = lowest; shift < 0.1; shift += 10e-6)
        if (!emulate_training(corner, shift).in_range)
            return shift;
    throw std::runtime_error(std::string("no shift below 100 mV leaves the range at ") + corner.name);
}

std::string millivolts(double volts) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(2) << 1e3 * volts << " mV";
    return text.str();
}

std::string percent(double fraction) {
    std::ostringstream text;
    text << std::showpos << std::fixed << std::setprecision(0) << 100 * fraction << " %";
    return text.str();
}

json case_entry(const std::string& name, const json& scenario, const json& expect) {
    return {{"name", name}, {"scenario", scenario}, {"expect", expect}};
}

// Mark a case whose failure is known and recorded, so that it is listed and not counted
json listed_miss(json entry, const std::string& reason) {
    entry["listed_miss"] = reason;
    return entry;
}

json trained_expectation() {
    return {{"trained", true}, {"fault_flags", 0}, {"codes_within", 1}, {"max_reset_to_trained_wclk", 2000},
            {"max_idle_to_trained_wclk", 32}};
}

json timely_expectation() {
    return {{"trained", true}, {"fault_flags", 0}, {"max_reset_to_trained_wclk", 2000},
            {"max_idle_to_trained_wclk", 32}};
}

json ratio_expectation() {
    return {{"trained", true}, {"fault_flags", 0}, {"min_rlm", 0.95}};
}

void write_cases(const std::filesystem::path& folder, const std::string& file_name, BlockFigures figures,
                 const std::string& description, const json& cases) {
    figures.source = "case: " + description + ", generated from equations by tests/cases/logic/generate_cases.cpp";
    json root = figures_to_json(figures);
    root["cases"] = cases;
    const std::filesystem::path path = folder / (file_name + ".json");
    std::ofstream file(path);
    file << format_json(root) << "\n";
    if (!file)
        throw std::runtime_error("cannot write " + path.string());
    std::cout << "logic cases: wrote " << path.string() << " (" << cases.size() << " cases)" << std::endl;
}

}  // namespace

int main(int argc, char** argv) {
    const std::filesystem::path folder = argc > 1 ? argv[1] : "tests/cases/logic";
    if (!std::filesystem::is_directory(folder)) {
        std::cerr << "logic cases: no folder " << folder.string() << " (run from the project's root)\n";
        return 1;
    }
    try {
        for (const Corner& corner : corners) {
            const std::string c = corner.name;
            BlockFigures nominal = nominal_figures(corner, {});
            measure_settling(nominal);

            // Nominal tables, noise and wake
            json cases = json::array();
            cases.push_back(case_entry("nominal_" + c, {{"noise_rms_v", 0.0}}, trained_expectation()));
            cases.push_back(case_entry("noise_0.5mV_offset_0_" + c, {{"noise_rms_v", 0.5e-3}, {"seeds", {1, 2, 3}}},
                                       timely_expectation()));
            cases.push_back(case_entry("wake_held_codes_" + c, {{"noise_rms_v", 0.0}, {"idle_word_clocks", 200}},
                                       {{"trained", true}, {"fault_flags", 0}, {"max_idle_to_trained_wclk", 32}}));
            cases.push_back(case_entry("wake_upset_code_bit_" + c,
                                       {{"kind", "held_code_upset"}, {"noise_rms_v", 0.0}, {"upset_bits", {0, 7, 13}}},
                                       {{"trained", true}, {"fault_flags", 0}, {"codes_within", 1},
                                        {"full_training_on_wake", true}}));
            for (const char* state : {"SETTLE", "COMP_CAL", "LEVEL_TRIM"}) {
                const std::vector<int> points =
                    std::string(state) == "LEVEL_TRIM" ? std::vector<int>{1, 100, 400, 700, 950}
                                                       : std::vector<int>{1, 10};
                cases.push_back(case_entry(std::string("link_drop_") + state + "_" + c,
                                           {{"kind", "link_drop"}, {"noise_rms_v", 0.0}, {"drop_state", state},
                                            {"drop_after_word_clocks", points}},
                                           {{"trained", true}, {"fault_flags", 0}, {"codes_within", 1},
                                            {"full_training_on_wake", true}}));
            }
            if (c == "tt") {
                cases.push_back(case_entry("offset_on_trim_code_50_seeds_tt",
                                           {{"noise_rms_v", 0.5e-3}, {"seed_count", 50}},
                                           {{"trained", true}, {"fault_flags", 0}}));
                cases.push_back(case_entry("dead_swap_tt", {{"noise_rms_v", 0.0}, {"swap_ignored", true}},
                                           {{"flag", "any"}}));
                cases.push_back(case_entry("gray_map_tt",
                                           {{"kind", "gray_map"},
                                            {"data_words", {0x00000000u, 0xffffffffu, 0xaaaaaaaau, 0x55555555u,
                                                            0x1e2d3c4bu, 0x9c6a3f05u, 0x0f0f0f0fu, 0xb4e17d28u}}},
                                           {{"gray_order", true}}));
            }
            write_cases(folder, "nominal_" + c, nominal, "nominal tables at " + c, cases);

            // Residual comparator offsets after calibration
            for (const double residual_v : {0.3e-3, 0.65e-3}) {
                BlockFigures figures = nominal;
                set_residual_offset(figures, residual_v);
                const std::string tag = residual_v < 0.5e-3 ? "0.3mV" : "0.65mV";
                json residual_cases = json::array();
                residual_cases.push_back(case_entry("noise_0_offset_" + tag + "_" + c, {{"noise_rms_v", 0.0}},
                                                    timely_expectation()));
                residual_cases.push_back(case_entry("noise_0.5mV_offset_" + tag + "_" + c,
                                                    {{"noise_rms_v", 0.5e-3}, {"seeds", {1, 2, 3}}},
                                                    timely_expectation()));
                write_cases(folder, "residual_offset_" + tag + "_" + c, figures,
                            "residual comparator offset of " + tag + " at " + c, residual_cases);
            }

            // Per-state trip shifts at the absorbable limit and one code beyond
            const double limit_v = absorbable_shift(corner);
            BlockFigures at_limit = nominal;
            set_trip_shift(at_limit, limit_v);
            write_cases(folder, "state_offset_limit_" + c, at_limit,
                        "per-state trip shift of +-" + millivolts(limit_v) + ", the limit at " + c,
                        json::array({case_entry("state_offset_limit_" + c, {{"noise_rms_v", 0.0}},
                                                {{"trained", true}, {"fault_flags", 0}, {"codes_within", 1}})}));
            BlockFigures beyond = nominal;
            const double beyond_v = shift_out_of_range(corner, limit_v + inner_code_step(corner));
            set_trip_shift(beyond, beyond_v);
            write_cases(folder, "state_offset_beyond_" + c, beyond,
                        "per-state trip shift of +-" + millivolts(beyond_v) + ", at least one code beyond the limit at " + c,
                        json::array({case_entry("state_offset_beyond_" + c, {{"noise_rms_v", 0.0}},
                                                {{"flag", "range_error"}})}));
        }

        const Corner& typical = corners.front();

        // Offset beyond the trim range: 30 mV at code 16
        BlockFigures out_of_range = nominal_figures(typical, {});
        measure_settling(out_of_range);
        for (int k = 0; k < code_count; ++k)
            out_of_range.comparator.offset_by_code_v[k] = rounded(0.030 - trim_step_v * (k - 16));
        write_cases(folder, "comparator_offset_beyond_trim", out_of_range,
                    "comparator offset of 30 mV at trim code 16, beyond the +-20 mV trim, at tt",
                    json::array({case_entry("comparator_offset_beyond_trim_tt", {{"noise_rms_v", 0.5e-3}},
                                            {{"flag", "cal_timeout"}})}));

        // Negative levels unlike the positive ones
        for (const double scale : {0.96, 1.04}) {
            BlockFigures figures = nominal_figures(typical, {1, scale});
            measure_settling(figures);
            const std::string tag = scale < 1 ? "weak" : "strong";
            write_cases(folder, "negative_levels_" + tag, figures,
                        "negative levels " + percent(scale - 1) + " against the positive ones at tt",
                        json::array({case_entry("negative_levels_" + tag + "_tt", {{"noise_rms_v", 0.0}},
                                                trained_expectation())}));
        }

        // LSB-to-MSB ratio errors
        for (const double error : {0.03, 0.08}) {
            BlockFigures figures = nominal_figures(typical, {1 + error, 1});
            measure_settling(figures);
            const std::string tag = error < 0.05 ? "3pct" : "8pct";
            write_cases(folder, "ratio_error_" + tag, figures,
                        "LSB-to-MSB current ratio " + percent(error) + " at tt",
                        json::array({case_entry("ratio_error_" + tag + "_tt", {{"noise_rms_v", 0.0}},
                                                ratio_expectation())}));
        }

        // Slowest code steps that the full wait still covers with 5 % to spare
        const int wait_code = Logic::make(LogicBuild::standard, 1)->parameters().wait_code;
        BlockFigures slow = nominal_figures(typical, {});
        for (int tau_ns = 10;; ++tau_ns) {
            BlockFigures trial = slow;
            trial.lag = {0.0, tau_ns * 1e-9, 2e-3, 20e-9, 0};
            measure_settling(trial);
            if (trial.lag.settle_s > 0.95 * wait_code * word_clock_s)
                break;
            slow = trial;
        }
        write_cases(folder, "slow_code_steps", slow, "slow code steps at tt, settling within 95 % of W",
                    json::array({case_entry("slow_steps_full_wait_tt", {{"noise_rms_v", 0.0}}, trained_expectation()),
                                 listed_miss(case_entry("slow_steps_half_wait_tt",
                                                        {{"noise_rms_v", 0.0}, {"build", "half_wait"}},
                                                        {{"mis_trim", true}}),
                                             "a lag that W settles to 0.2 mV leaves under 0.4 mV at half of W on "
                                             "the one-code tracking steps, which the refinement absorbs"),
                                 case_entry("slow_steps_half_wait_flagged_tt",
                                            {{"noise_rms_v", 0.0}, {"build", "half_wait"}}, {{"flag", "any"}})}));
    } catch (const std::exception& error) {
        std::cerr << "logic cases: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
