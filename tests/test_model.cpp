// Model tests
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>
#include <tuple>
#include <vector>

#include "model/analog.hpp"
#include "model/figures_json.hpp"
#include "model/model.hpp"
#include "model/transmitter.hpp"
#include "support/scratch.hpp"

using namespace ribtx4::model;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
namespace fs = std::filesystem;

namespace {

// Levels linear in each code: V = sign (outer or inner) with unequal slopes
double linear_level(int symbol, int code_msb, int code_lsb) {
    const double msb = 0.180 + 0.002 * code_msb;
    const double lsb = 0.090 + 0.001 * code_lsb;
    switch (symbol) {
    case 3: return msb + lsb;
    case 2: return msb - lsb;
    case 1: return -(msb - lsb);
    default: return -(msb + lsb);
    }
}

BlockFigures linear_figures() {
    BlockFigures figures;
    figures.source = "test";
    figures.corner = "tt";
    figures.word_clock_s = 8e-9;
    for (int s = 0; s < symbol_count; ++s)
        for (int k = 0; k < code_count; ++k) {
            figures.levels.near_msb_sweep[s][k] = linear_level(s, k, middle_code);
            figures.levels.near_lsb_sweep[s][k] = linear_level(s, middle_code, k);
            figures.levels.far_msb_sweep[s][k] = 0.9 * linear_level(s, k, middle_code);
            figures.levels.far_lsb_sweep[s][k] = 0.9 * linear_level(s, middle_code, k);
            figures.levels.common_msb_sweep[s][k] = 0.9 + 1e-4 * k;
            figures.levels.common_lsb_sweep[s][k] = 0.9 - 2e-4 * k;
        }
    figures.taps = {0.25, 0.25 / 3, 0.9};
    figures.lag = {0.5, 12e-9, 0.3e-3, 15e-9, 50e-9};
    for (int k = 0; k < code_count; ++k)
        figures.comparator.offset_by_code_v[k] = 1.29e-3 * (14 - k);
    for (const char* key : tap_keys)
        figures.comparator.trip_shift_v[key] = {0, 0};
    figures.comparator.trip_code = 14;
    figures.comparator.common_mode_gain_per_v = 3.0;
    figures.comparator.settle_s = 6e-9;
    figures.comparator.noise_rms_v = 0;
    figures.wake.enable_settle_s = 60e-9;
    return figures;
}

// Steps that ramp linearly to their final value over ramp_samples
void add_eye_steps(BlockFigures& figures, int ramp_samples) {
    EyeSteps steps;
    steps.step_dt_s = 5e-12;
    std::vector<double> rise(400);
    for (size_t i = 0; i < rise.size(); ++i)
        rise[i] = std::min(1.0, static_cast<double>(i) / ramp_samples);
    std::vector<double> fall(rise.size());
    for (size_t i = 0; i < rise.size(); ++i)
        fall[i] = -0.5 * rise[i];
    steps.far_step_msb_rise_v = rise;
    steps.far_step_lsb_rise_v = rise;
    steps.far_step_msb_fall_v = fall;
    steps.far_step_lsb_fall_v = fall;
    figures.eye = steps;
}

// Files in a folder of this run's own, removed when the tests end
std::string scratch_file(const std::string& name) {
    static const ribtx4::testing::ScratchFolder folder("ribtx4_test_model");
    return (folder.path() / name).string();
}

// Every pair of levels, each level equally often
const std::vector<int> every_transition{0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3};

}  // namespace

TEST_CASE("level of two codes combines the two sweeps", "[model]") {
    const BlockFigures figures = linear_figures();
    for (const auto& [m, l] : {std::pair{3, 27}, std::pair{27, 3}, std::pair{16, 16}, std::pair{0, 31}})
        for (int s = 0; s < symbol_count; ++s)
            CHECK(near_level(figures.levels, s, m, l) == Approx(linear_level(s, m, l)).margin(1e-12));
    CHECK(far_level(figures.levels, 3, 5, 9) == Approx(0.9 * linear_level(3, 5, 9)));
    CHECK(near_common_mode(figures.levels, 0, 10, 20) == Approx(0.9 + 1e-4 * 10 - 2e-4 * 20 - 1e-4 * 16));
    CHECK_THROWS(near_level(figures.levels, 4, 0, 0));
    CHECK_THROWS(near_level(figures.levels, 0, 32, 0));
}

TEST_CASE("a level table out of order in its code is named", "[model]") {
    BlockFigures figures = linear_figures();
    CHECK(non_monotonic_rows(figures.levels).empty());

    std::swap(figures.levels.near_msb_sweep[2][9], figures.levels.near_msb_sweep[2][10]);
    figures.levels.far_lsb_sweep[0][20] = figures.levels.far_lsb_sweep[0][21];
    const auto rows = non_monotonic_rows(figures.levels);
    REQUIRE(rows.size() == 2);
    CHECK(rows[0] == "near_msb_sweep symbol 2");
    CHECK(rows[1] == "far_lsb_sweep symbol 0");
}

TEST_CASE("the common-mode factor scales the pad term alone", "[model]") {
    // 0.25 V pad, 10 mV of common mode, g = 3/V, outer tap 0.25 V
    CHECK(comparator_input(0.25, 0.010, 3.0, 1, 0.25) == Approx(0.0075));
    CHECK(comparator_input(-0.25, 0.010, 3.0, -1, 0.25) == Approx(-0.0075));
    CHECK(comparator_input(0.20, -0.010, 3.0, 1, 0.25) == Approx(0.20 * 0.97 - 0.25));
}

TEST_CASE("each swap state trips at its own offset", "[model]") {
    Comparator comparator = linear_figures().comparator;
    comparator.trip_shift_v["inner"] = {2e-3, -5e-3};

    // Swap low: T = Vos(k) + delta(low); comp_out = 1 above it
    const double low_trip = trip_offset(comparator, "inner", 1, 10);
    CHECK(low_trip == Approx(1.29e-3 * 4 + 2e-3));
    CHECK(comparator_decision(low_trip + 1e-4, low_trip, 1, 0) == 1);
    CHECK(comparator_decision(low_trip - 1e-4, low_trip, 1, 0) == 0);

    // Swap high: T = -Vos(k) + delta(high); comp_out = 1 below it
    const double high_trip = trip_offset(comparator, "inner", -1, 10);
    CHECK(high_trip == Approx(-1.29e-3 * 4 - 5e-3));
    CHECK(comparator_decision(high_trip - 1e-4, high_trip, -1, 0) == 1);
    CHECK(comparator_decision(high_trip + 1e-4, high_trip, -1, 0) == 0);

    // Shorted inputs: comp_out = step(-Vos), more likely 1 at a higher code
    CHECK(comparator_decision(0, comparator.offset_by_code_v[13], 1, 0) == 0);
    CHECK(comparator_decision(0, comparator.offset_by_code_v[15], 1, 0) == 1);
    CHECK_THROWS(trip_offset(comparator, "middle", 1, 10));
}

TEST_CASE("a code step arrives in two parts", "[model]") {
    const BlockFigures figures = linear_figures();
    CodeLag lag(figures.lag);
    lag.change_codes(figures.levels, 16, 16, 24, 24);
    const double step = linear_level(3, 24, 24) - linear_level(3, 16, 16);
    CHECK(lag.pending_level_v(3) == Approx(0.5 * step));
    CHECK(lag.common_mode_departure_v() == Approx(8 * 0.3e-3));

    lag.advance(12e-9);
    CHECK(lag.pending_level_v(3) == Approx(0.5 * step * std::exp(-1.0)));
    CHECK(lag.common_mode_departure_v() == Approx(8 * 0.3e-3 * std::exp(-12.0 / 15.0)));

    // An LSB step weighs a third of a step on both bridges
    CHECK(CodeLag::common_code_step(0, 3) == Approx(1.0));
    CHECK(CodeLag::common_code_step(3, 0) == Approx(2.0));
    CHECK(wait_covers(128e-9, 16, 8e-9));
    CHECK_FALSE(wait_covers(129e-9, 16, 8e-9));
}

TEST_CASE("figures survive a write and a read", "[model]") {
    BlockFigures figures = linear_figures();
    add_eye_steps(figures, 20);
    const std::string path = scratch_file("roundtrip.json");
    write_figures(figures, path);
    const BlockFigures back = read_figures(path);
    std::remove(path.c_str());
    CHECK(back.levels.near_lsb_sweep[1][30] == figures.levels.near_lsb_sweep[1][30]);
    CHECK(back.comparator.offset_by_code_v[0] == figures.comparator.offset_by_code_v[0]);
    CHECK(back.lag.settle_s == figures.lag.settle_s);
    REQUIRE(back.eye.has_value());
    CHECK(back.eye->far_step_msb_fall_v.size() == 400);
}

TEST_CASE("a missing or garbled figures file fails with its field", "[model]") {
    const std::string path = scratch_file("broken.json");
    nlohmann::json root = figures_to_json(linear_figures());

    SECTION("missing field") {
        root["lag"].erase("diff_tau_s");
        std::ofstream(path) << root.dump();
        CHECK_THROWS_WITH(read_figures(path), ContainsSubstring("lag.diff_tau_s is missing"));
    }
    SECTION("short table") {
        root["levels"]["far_msb_sweep"][2].erase(5);
        std::ofstream(path) << root.dump();
        CHECK_THROWS_WITH(read_figures(path), ContainsSubstring("levels.far_msb_sweep[2] has 31 entries"));
    }
    SECTION("text for a number") {
        root["comparator"]["common_mode_gain_per_v"] = "three";
        std::ofstream(path) << root.dump();
        CHECK_THROWS_WITH(read_figures(path), ContainsSubstring("comparator.common_mode_gain_per_v is not a number"));
    }
    SECTION("truncated file") {
        const std::string text = root.dump();
        std::ofstream(path) << text.substr(0, text.size() / 2);
        CHECK_THROWS_WITH(read_figures(path), ContainsSubstring("not valid JSON"));
    }
    SECTION("no file") {
        CHECK_THROWS_WITH(read_figures(path + ".absent"), ContainsSubstring("cannot be opened"));
    }
    std::remove(path.c_str());
}

TEST_CASE("the logic trains on the model and wakes on its held codes", "[model]") {
    const BlockFigures figures = read_figures(std::string(RIBTX4_ROOT) + "/tests/cases/logic/nominal_tt.json");
    TrainingOptions options;
    options.trace_path = scratch_file("trace.csv");
    const TrainingResult result = train(figures, options);
    std::cout << "model: trained " << result.trained << " in " << result.reset_to_trained_wclk
              << " word clocks, codes " << result.code_msb << "/" << result.code_lsb << ", woke in "
              << result.idle_to_trained_wclk << std::endl;
    CHECK(result.trained);
    CHECK(result.fault_flags == 0);
    CHECK(result.reset_to_trained_wclk > 0);
    CHECK(result.reset_to_trained_wclk <= 2000);
    CHECK(result.idle_to_trained_wclk > 0);
    CHECK(result.idle_to_trained_wclk <= 32);
    CHECK(result.wait_code > 0);
    CHECK(result.wait_comparator > 0);

    // One trace row a word clock
    std::ifstream trace(options.trace_path);
    int rows = 0;
    for (std::string line; std::getline(trace, line);)
        ++rows;
    std::remove(options.trace_path.c_str());
    CHECK(rows > result.reset_to_trained_wclk);
}

TEST_CASE("settling beyond a wait is a model flag", "[model]") {
    BlockFigures figures = read_figures(std::string(RIBTX4_ROOT) + "/tests/cases/logic/nominal_tt.json");
    TransmitterOptions options;
    const int wait_code = Transmitter(figures, options).parameters().wait_code;
    const int wait_wake = Transmitter(figures, options).parameters().wait_wake;
    figures.lag.settle_s = (wait_code + 0.5) * figures.word_clock_s;
    figures.wake.enable_settle_s = (wait_wake + 0.5) * figures.word_clock_s;
    std::swap(figures.levels.near_lsb_sweep[3][4], figures.levels.near_lsb_sweep[3][5]);
    const auto flags = Transmitter(figures, options).model_flags();
    REQUIRE(flags.size() == 3);
    CHECK_THAT(flags[0], ContainsSubstring("near_lsb_sweep symbol 3"));
    CHECK_THAT(flags[1], ContainsSubstring("code-step settling"));
    CHECK_THAT(flags[2], ContainsSubstring("enable settling"));
}

TEST_CASE("the model's eye opens by the far-end level spacing", "[model]") {
    BlockFigures figures = linear_figures();
    add_eye_steps(figures, 20);  // 100 ps ramps
    std::vector<int> levels;
    for (int i = 0; i < 4; ++i)
        levels.insert(levels.end(), every_transition.begin(), every_transition.end());
    const auto far = far_levels(figures.levels, 12, 20);
    const double spacing = std::min({far[1] - far[0], far[2] - far[1], far[3] - far[2]});

    const EyeFigures eye = model_eye(figures, 12, 20, levels, 0);
    CHECK(eye.height_mv == Approx(1e3 * spacing).epsilon(1e-6));
    CHECK(eye.width_ui > 0.75);
    CHECK(eye.width_ui < 1.0);

    // Later windows move the best phase with them
    for (auto* delays : {&figures.eye->window_delay_msb_s, &figures.eye->window_delay_lsb_s})
        delays->fill(100e-12);
    const EyeFigures later = model_eye(figures, 12, 20, levels, 0);
    CHECK(std::remainder(later.best_phase_ui - eye.best_phase_ui - 0.2, 1.0) == Approx(0).margin(0.02));

    // Each symbol settles on its own far-end level, in the order sent
    const auto wave = far_waveform(figures, 12, 20, levels);
    const double ui = figures.word_clock_s / 16;
    for (size_t k = 0; k < levels.size(); ++k) {
        const auto sample = static_cast<size_t>(std::lround((k + 0.5) * ui / figures.eye->step_dt_s)) + 20;
        INFO("symbol " << k);
        CHECK(wave.value_v.at(sample) == Approx(far[levels[k]]).margin(1e-9));
    }
}

TEST_CASE("a step towards an outer level takes the falling shape", "[model]") {
    BlockFigures figures = linear_figures();
    add_eye_steps(figures, 20);

    // Ramp the falling steps over 1 ns and the rising ones over 100 ps
    std::vector<double> slow(400);
    for (size_t i = 0; i < slow.size(); ++i)
        slow[i] = -std::min(1.0, static_cast<double>(i) / 200);
    figures.eye->far_step_msb_fall_v = slow;
    figures.eye->far_step_lsb_fall_v = slow;
    const auto far = far_levels(figures.levels, 16, 16);
    const double ui = figures.word_clock_s / 16;

    // Sample half way along the slow ramp of the second symbol
    const auto halfway = [&](int from, int to) {
        const auto wave = far_waveform(figures, 16, 16, {from, to});
        const auto sample = static_cast<size_t>(std::lround((ui + 0.5e-9) / figures.eye->step_dt_s));
        return wave.value_v.at(sample);
    };
    const struct {
        int from;
        int to;
        bool outward;
    } steps[] = {{0, 2, false}, {2, 0, true}, {1, 3, true}, {3, 1, false},
                 {0, 1, false}, {1, 0, true}, {2, 3, true}, {3, 2, false}};
    for (const auto& step : steps) {
        INFO("level " << step.from << " to " << step.to);
        const double expected = step.outward ? 0.5 * (far[step.from] + far[step.to]) : far[step.to];
        CHECK(halfway(step.from, step.to) == Approx(expected).margin(1e-9));
    }
}

TEST_CASE("the error-rate estimate follows the Gaussian tail", "[model]") {
    BlockFigures figures = linear_figures();
    add_eye_steps(figures, 2);
    std::vector<int> levels;
    for (int i = 0; i < 8; ++i)
        levels.insert(levels.end(), every_transition.begin(), every_transition.end());
    CHECK(estimate_ber(figures, 16, 16, levels, 0, 0, 0).ber == 0);

    // Equal spacing 2a: inner symbols have two neighbours, outer ones one, so
    // the symbol error rate is 1.5 Q(a / sigma) and Gray coding halves it
    const auto far = far_levels(figures.levels, 16, 16);
    const double half_spacing = 0.5 * (far[1] - far[0]);
    REQUIRE(far[2] - far[1] == Approx(2 * half_spacing));
    const double sigma = half_spacing / 3;
    const BerEstimate estimate = estimate_ber(figures, 16, 16, levels, 0, sigma, 0);
    CHECK(estimate.ber == Approx(0.75 * 0.5 * std::erfc(3 / std::sqrt(2.0))).epsilon(0.01));
    CHECK(estimate.noise_rms_v == sigma);
    CHECK_THROWS(estimate_ber(figures, 16, 16, levels, 0, -1e-3, 0));
}

TEST_CASE("the bathtub floor follows the Gaussian tail and its walls reach one half", "[model]") {
    BlockFigures figures = linear_figures();
    add_eye_steps(figures, 20);  // 100 ps ramps

    // Steps of one level only, so that every edge crosses a slicer half way
    const std::vector<int> staircase{0, 1, 2, 3, 2, 1};
    std::vector<int> levels;
    for (int i = 0; i < 20; ++i)
        levels.insert(levels.end(), staircase.begin(), staircase.end());
    const auto far = far_levels(figures.levels, 16, 16);
    const double half_spacing = 0.5 * (far[1] - far[0]);

    // Inner levels have two tails and outer ones one, and Gray coding halves the symbol errors
    const double q3 = 0.5 * std::erfc(3 / std::sqrt(2.0));
    const Bathtub tub = bathtub(figures, 16, 16, levels, 0, half_spacing / 3, 0);
    REQUIRE(tub.points.size() == 97);
    const BathtubPoint& centre = tub.points[48];
    CHECK(centre.phase_ui == 0);
    CHECK(centre.log10_ber == Approx(std::log10(5.0 / 6 * q3)).epsilon(1e-3));
    CHECK(centre.eye_log10_ber[0] == Approx(std::log10(0.25 * q3)).epsilon(1e-3));
    CHECK(centre.eye_log10_ber[1] == Approx(std::log10(q3 / 3)).epsilon(1e-3));
    CHECK(centre.eye_log10_ber[2] == Approx(std::log10(0.25 * q3)).epsilon(1e-3));
    CHECK(std::pow(10, centre.log10_ber) ==
          Approx(estimate_ber(figures, 16, 16, levels, 0, half_spacing / 3, 0).ber).epsilon(1e-9));

    // On the edges each symbol sits on a slicer, and beyond them on its neighbour's level
    const double edge_ui = 0.5;
    for (const auto& point : tub.points)
        if (std::fabs(point.phase_ui) == edge_ui)
            CHECK(std::pow(10, point.log10_ber) == Approx(0.25).margin(0.005));
    CHECK(std::pow(10, tub.points.front().log10_ber) == Approx(0.5).margin(0.005));
    CHECK(std::pow(10, tub.points.back().log10_ber) == Approx(0.5).margin(0.005));

    // Far below the range of a double the floor keeps its slope
    const double x = 60;
    const Bathtub deep = bathtub(figures, 16, 16, levels, 0, half_spacing / x, 0);
    const double log10_tail = (-0.5 * x * x - std::log(x * std::sqrt(2 * M_PI))) / std::log(10.0);
    CHECK(deep.points[48].log10_ber == Approx(std::log10(5.0 / 6) + log10_tail).epsilon(1e-5));
    const double width = bathtub_width_ui(deep, 1e-12);
    std::cout << "bathtub: floor " << deep.points[48].log10_ber << ", width at 1e-12 " << width << " UI" << std::endl;
    CHECK(width > 0.8);
    CHECK(width < 1.0);
    CHECK(bathtub_width_ui(tub, 1e-12) == 0);
    CHECK(bathtub_width_ui(bathtub(figures, 16, 16, levels, 0, half_spacing / x, 5e-12), 1e-12) < width);

    CHECK_THROWS(bathtub(figures, 16, 16, levels, 0, -1e-3, 0));
    CHECK_THROWS(bathtub(figures, 16, 16, levels, 0, 1e-3, -1e-12));
}

TEST_CASE("the bathtub names the smallest eye as the worst", "[model]") {
    BlockFigures figures = linear_figures();
    add_eye_steps(figures, 20);
    std::vector<int> levels;
    for (int i = 0; i < 8; ++i)
        levels.insert(levels.end(), every_transition.begin(), every_transition.end());

    // LSB code high: middle eye smallest; MSB code high: the outer two
    for (const auto& [code_msb, code_lsb, middle_worst] : {std::tuple{0, 31, true}, std::tuple{31, 0, false}}) {
        const auto far = far_levels(figures.levels, code_msb, code_lsb);
        const double smallest = std::min({far[1] - far[0], far[2] - far[1], far[3] - far[2]});
        const Bathtub tub = bathtub(figures, code_msb, code_lsb, levels, 0, smallest / 8, 1e-12);
        const BathtubPoint& centre = tub.points[48];
        INFO("codes " << code_msb << "/" << code_lsb);
        if (middle_worst) {
            CHECK(centre.worst_eye == 1);
            CHECK(centre.eye_log10_ber[1] > centre.eye_log10_ber[0] + 3);
        } else {
            CHECK(centre.worst_eye != 1);
            CHECK(centre.eye_log10_ber[centre.worst_eye] > centre.eye_log10_ber[1] + 3);
        }
        CHECK(centre.log10_ber >= centre.eye_log10_ber[centre.worst_eye]);
    }
}
