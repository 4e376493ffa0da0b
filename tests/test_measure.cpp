// Lane measurement tests
#include "measure/measure.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <array>
#include <cmath>
#include <iostream>
#include <stdexcept>
#include <vector>

using namespace ribtx4;
using Catch::Approx;

namespace {

// Cyclic de Bruijn sequence holding each of the 16 level pairs once
const std::vector<int> every_transition{0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3};

struct Waveform {
    std::vector<double> time;
    std::vector<double> value;
};

// Build a PAM4 waveform whose symbols ramp linearly across each boundary
//
// Symbol k holds volts[level] + isi * volts[previous level] and moves to the
// next symbol's value over rise UI centred on the boundary. The sequence is
// cyclic, so symbol 0 follows the last symbol.
Waveform pam4_waveform(const std::vector<int>& symbols, const std::array<double, 4>& volts, double ui,
                       double rise, double isi) {
    const auto count = symbols.size();
    std::vector<double> held(count);
    for (std::size_t k = 0; k < count; ++k) {
        const int previous = symbols[(k + count - 1) % count];
        held[k] = volts[symbols[k]] + isi * volts[previous];
    }
    Waveform wave;
    const double half = 0.5 * rise * ui;
    wave.time.push_back(-ui);
    wave.value.push_back(held[count - 1]);
    for (std::size_t k = 0; k < count; ++k) {
        const double boundary = static_cast<double>(k) * ui;
        const double before = k == 0 ? held[count - 1] : held[k - 1];
        wave.time.push_back(boundary - half);
        wave.value.push_back(before);
        wave.time.push_back(boundary + half);
        wave.value.push_back(held[k]);
    }
    wave.time.push_back(static_cast<double>(count) * ui + ui);
    wave.value.push_back(held[count - 1]);
    return wave;
}

std::vector<int> repeat(const std::vector<int>& pattern, int times) {
    std::vector<int> out;
    for (int i = 0; i < times; ++i) {
        out.insert(out.end(), pattern.begin(), pattern.end());
    }
    return out;
}

// Width of eye e with ramps of rise UI: 1 - rise * (D - s) / (D + s)
double ramp_width(const std::array<double, 4>& volts, int eye, double rise) {
    const double span = volts[3] - volts[0];
    const double spacing = volts[eye + 1] - volts[eye];
    return 1 - rise * (span - spacing) / (span + spacing);
}

void check_unequal_eyes(const std::array<double, 4>& volts, int smallest_eye) {
    const double ui = 0.5e-9;
    const double rise = 0.3;
    const int phases = 400;
    const auto symbols = repeat(every_transition, 4);
    const auto wave = pam4_waveform(symbols, volts, ui, rise, 0.0);
    const auto eye = measure_eye(wave.time, wave.value, 0.0, ui, symbols, phases);
    std::cout << "measure eye: heights " << eye.height_v[0] << " " << eye.height_v[1] << " " << eye.height_v[2]
              << " V, widths " << eye.width_ui[0] << " " << eye.width_ui[1] << " " << eye.width_ui[2]
              << " UI at phase " << eye.best_phase_ui << std::endl;

    // Expect full spacing at the flat middle and the crossings of the ramps
    CHECK(eye.best_phase_ui == Approx(0.5).margin(1.0 / phases));
    for (int e = 0; e < 3; ++e) {
        INFO("eye " << e);
        CHECK(eye.height_v[e] == Approx(volts[e + 1] - volts[e]).margin(1e-9));
        CHECK(eye.width_ui[e] == Approx(ramp_width(volts, e, rise)).margin(1.0 / phases));
    }
    CHECK(eye.height_v_min == Approx(volts[smallest_eye + 1] - volts[smallest_eye]).margin(1e-9));
    CHECK(eye.width_ui_min == Approx(ramp_width(volts, smallest_eye, rise)).margin(1.0 / phases));
}

// Sample an exponential approach to final_value every step from zero to stop
Waveform exponential(double start, double final_value, double step, double tau, double stop, double sample) {
    Waveform wave;
    const auto count = static_cast<int>(std::lround(stop / sample));
    for (int i = 0; i <= count; ++i) {
        const double t = i * sample;
        wave.time.push_back(t);
        wave.value.push_back(t < start ? final_value + step : final_value + step * std::exp(-(t - start) / tau));
    }
    return wave;
}

}  // namespace

TEST_CASE("measure eye: equal spacing with ramps", "[measure]") {
    const std::array<double, 4> volts{-0.3, -0.1, 0.1, 0.3};
    check_unequal_eyes(volts, 0);
    const auto symbols = repeat(every_transition, 2);
    const auto wave = pam4_waveform(symbols, volts, 1.0, 0.3, 0.0);
    const auto eye = measure_eye(wave.time, wave.value, 0.0, 1.0, symbols, 200);
    CHECK(eye.height_v_min == Approx(0.2).margin(1e-9));
    CHECK(eye.width_ui_min == Approx(1 - 0.3 * 0.4 / 0.8).margin(1.0 / 200));
}

TEST_CASE("measure eye: middle eye smallest", "[measure]") {
    check_unequal_eyes({-0.30, -0.08, 0.06, 0.30}, 1);
}

TEST_CASE("measure eye: top eye smallest", "[measure]") {
    check_unequal_eyes({-0.30, -0.06, 0.14, 0.30}, 2);
}

TEST_CASE("measure eye: bottom eye smallest", "[measure]") {
    check_unequal_eyes({-0.30, -0.14, 0.06, 0.30}, 0);
}

TEST_CASE("measure eye: one-symbol ISI closes each eye by its share of the span", "[measure]") {
    // Put each short edge just before a sampling phase, so every sample sees a held value
    const std::array<double, 4> volts{-0.3, -0.1, 0.1, 0.3};
    const auto symbols = repeat(every_transition, 3);
    const int phases = 100;
    for (const double isi : {0.1, -0.05}) {
        auto wave = pam4_waveform(symbols, volts, 1.0, 1e-4, isi);
        for (auto& t : wave.time) {
            t -= 0.5 / phases;
        }
        const auto eye = measure_eye(wave.time, wave.value, 0.0, 1.0, symbols, phases);
        std::cout << "measure eye: ISI " << isi << " gives height " << eye.height_v_min << " V" << std::endl;

        // Take the spacing less |isi| times the 0.6 V span
        for (int e = 0; e < 3; ++e) {
            CHECK(eye.height_v[e] == Approx(0.2 - std::abs(isi) * 0.6).margin(1e-9));
            CHECK(eye.width_ui[e] == Approx(1.0).margin(1e-3));
        }
    }
}

TEST_CASE("measure eye: swapped level indices give closed eyes", "[measure]") {
    const std::array<double, 4> volts{-0.3, -0.1, 0.1, 0.3};
    const auto symbols = repeat(every_transition, 2);
    const auto wave = pam4_waveform(symbols, volts, 0.5e-9, 0.3, 0.0);

    // Exchange indices 0 and 3 in the symbols given to the measurement
    auto outer_swapped = symbols;
    for (auto& level : outer_swapped) {
        level = level == 0 ? 3 : level == 3 ? 0 : level;
    }
    const auto outer = measure_eye(wave.time, wave.value, 0.0, 0.5e-9, outer_swapped);
    std::cout << "measure eye: 0 and 3 swapped give height " << outer.height_v_min << " V" << std::endl;
    CHECK(outer.height_v_min <= 0);
    CHECK(outer.height_v[0] == Approx(-0.1 - 0.3).margin(1e-9));
    CHECK(outer.height_v[2] == Approx(-0.3 - 0.1).margin(1e-9));
    CHECK(outer.width_ui[0] == 0);
    CHECK(outer.width_ui[2] == 0);
    CHECK(outer.width_ui_min == 0);

    // Exchange indices 1 and 2
    auto inner_swapped = symbols;
    for (auto& level : inner_swapped) {
        level = level == 1 ? 2 : level == 2 ? 1 : level;
    }
    const auto inner = measure_eye(wave.time, wave.value, 0.0, 0.5e-9, inner_swapped);
    std::cout << "measure eye: 1 and 2 swapped give height " << inner.height_v_min << " V" << std::endl;
    CHECK(inner.height_v_min <= 0);
    CHECK(inner.height_v[1] == Approx(-0.1 - 0.1).margin(1e-9));
    CHECK(inner.width_ui_min == 0);
}

TEST_CASE("measure eye: sharp edges give one UI", "[measure]") {
    // Put each edge just before a sampling phase, so every sample sees a settled level
    const double ui = 1.0;
    const int phases = 100;
    const auto symbols = repeat(every_transition, 2);
    const std::array<double, 4> volts{-0.3, -0.1, 0.1, 0.3};
    auto wave = pam4_waveform(symbols, volts, ui, 1e-4, 0.0);
    for (auto& t : wave.time) {
        t -= 0.5 / phases;
    }
    const auto eye = measure_eye(wave.time, wave.value, 0.0, ui, symbols, phases);
    for (int e = 0; e < 3; ++e) {
        CHECK(eye.width_ui[e] == Approx(1.0).margin(1e-3));
        CHECK(eye.height_v[e] == Approx(0.2).margin(1e-9));
    }
}

TEST_CASE("measure eye: one width and height wherever the window puts the eye", "[measure]") {
    // Move the eye centre through the window, across its start too (centres 0, 0.9 and 0.95)
    const double ui = 0.5e-9;
    const int phases = 100;
    const auto symbols = repeat(every_transition, 4);
    const std::array<double, 4> volts{-0.30, -0.08, 0.06, 0.30};
    for (const double isi : {0.0, 0.05}) {
        const auto centred = pam4_waveform(symbols, volts, ui, 0.4, isi);
        const auto reference = measure_eye(centred.time, centred.value, 0.0, ui, symbols, phases);
        if (isi == 0.0) {
            CHECK(reference.width_ui_min == Approx(ramp_width(volts, 1, 0.4)).margin(1e-6));
            CHECK(reference.height_v_min == Approx(0.14).margin(1e-9));
        }
        for (const double centre : {0.0, 0.25, 0.5, 0.75, 0.9, 0.95}) {
            auto wave = centred;
            for (auto& t : wave.time) {
                t += (centre - 0.5) * ui;
            }
            const auto eye = measure_eye(wave.time, wave.value, 0.0, ui, symbols, phases);
            std::cout << "measure eye: ISI " << isi << ", centre at " << centre << " UI: height "
                      << eye.height_v_min << " V, width " << eye.width_ui_min << " UI at phase "
                      << eye.best_phase_ui << std::endl;
            INFO("ISI " << isi << ", centre " << centre);
            CHECK(eye.best_phase_ui == Approx(centre).margin(1.0 / phases));
            for (int e = 0; e < 3; ++e) {
                CHECK(eye.height_v[e] == Approx(reference.height_v[e]).margin(1e-12));
                CHECK(eye.width_ui[e] == Approx(reference.width_ui[e]).margin(1e-6));
            }
        }
    }
}

TEST_CASE("measure eye: an eye open through the whole sweep has no width", "[measure]") {
    // Ramp slowly through blocks of each level, so every phase from -1 to 2 UI stays open
    const double ui = 1.0;
    std::vector<int> symbols;
    for (int level = 0; level < 4; ++level) {
        symbols.insert(symbols.end(), 20, level);
    }
    std::vector<double> time;
    std::vector<double> value;
    for (int point = -40; point <= 840; ++point) {
        time.push_back(0.1 * point);
        value.push_back(-0.3 + 0.6 * (0.1 * point) / 80);
    }
    CHECK_THROWS_AS(measure_eye(time, value, 0.0, ui, symbols), std::runtime_error);
}

TEST_CASE("measure eye: malformed input throws", "[measure]") {
    const auto symbols = repeat(every_transition, 2);
    const auto wave = pam4_waveform(symbols, {-0.3, -0.1, 0.1, 0.3}, 1.0, 0.3, 0.0);
    CHECK_THROWS_AS(measure_eye({}, {}, 0.0, 1.0, symbols), std::invalid_argument);
    auto short_value = wave.value;
    short_value.pop_back();
    CHECK_THROWS_AS(measure_eye(wave.time, short_value, 0.0, 1.0, symbols), std::invalid_argument);
    auto backwards = wave.time;
    std::swap(backwards[3], backwards[4]);
    CHECK_THROWS_AS(measure_eye(backwards, wave.value, 0.0, 1.0, symbols), std::invalid_argument);
    CHECK_THROWS_AS(measure_eye(wave.time, wave.value, 0.0, 0.0, symbols), std::invalid_argument);
    CHECK_THROWS_AS(measure_eye(wave.time, wave.value, 0.0, -1.0, symbols), std::invalid_argument);
    CHECK_THROWS_AS(measure_eye(wave.time, wave.value, 0.0, 1.0, {}), std::invalid_argument);
    CHECK_THROWS_AS(measure_eye(wave.time, wave.value, 0.0, 1.0, {0, 1, 2, 4}), std::invalid_argument);
    CHECK_THROWS_AS(measure_eye(wave.time, wave.value, 0.0, 1.0, {0, 1, 2, 1}), std::invalid_argument);
    CHECK_THROWS_AS(measure_eye(wave.time, wave.value, 0.0, 1.0, symbols, 1), std::invalid_argument);
    CHECK_THROWS_AS(measure_eye(wave.time, wave.value, 5.0, 1.0, symbols), std::invalid_argument);
}

TEST_CASE("measure level_mismatch_ratio: known levels", "[measure]") {
    CHECK(level_mismatch_ratio({-0.3, -0.1, 0.1, 0.3}) == Approx(1.0));
    CHECK(level_mismatch_ratio({0.7, 0.8, 0.9, 1.0}) == Approx(1.0));

    // Move each inner level up and down (Vmid = 0, outer ES = 1/3)
    std::cout << "measure level_mismatch_ratio: inner levels moved" << std::endl;
    CHECK(level_mismatch_ratio({-0.3, -0.09, 0.1, 0.3}) == Approx(0.90));   // 3*ES1 = 0.9
    CHECK(level_mismatch_ratio({-0.3, -0.115, 0.1, 0.3}) == Approx(0.85));  // 2 - 3*ES1 = 2 - 1.15
    CHECK(level_mismatch_ratio({-0.3, -0.1, 0.12, 0.3}) == Approx(0.80));   // 2 - 3*ES2 = 2 - 1.2
    CHECK(level_mismatch_ratio({-0.3, -0.1, 0.095, 0.3}) == Approx(0.95));  // 3*ES2 = 0.95

    // Move an outer level, which shifts Vmid
    std::cout << "measure level_mismatch_ratio: outer levels moved" << std::endl;
    CHECK(level_mismatch_ratio({-0.33, -0.1, 0.1, 0.3}) == Approx(17.0 / 21));  // 3 * 0.085 / 0.315
    CHECK(level_mismatch_ratio({-0.3, -0.1, 0.1, 0.36}) == Approx(7.0 / 11));   // 3 * 0.07 / 0.33
}

TEST_CASE("measure level_mismatch_ratio: levels out of order throw", "[measure]") {
    CHECK_THROWS_AS(level_mismatch_ratio({-0.1, -0.3, 0.1, 0.3}), std::invalid_argument);
    CHECK_THROWS_AS(level_mismatch_ratio({0.3, -0.1, 0.1, -0.3}), std::invalid_argument);
    CHECK_THROWS_AS(level_mismatch_ratio({-0.3, 0.1, -0.1, 0.3}), std::invalid_argument);
    CHECK_THROWS_AS(level_mismatch_ratio({0.3, 0.1, -0.1, -0.3}), std::invalid_argument);
    CHECK_THROWS_AS(level_mismatch_ratio({-0.3, -0.1, -0.1, 0.3}), std::invalid_argument);
    CHECK_THROWS_AS(level_mismatch_ratio({-0.3, -0.1, 0.1, NAN}), std::invalid_argument);
}

TEST_CASE("measure settling_time: exponential approach", "[measure]") {
    const double tau = 100e-9;
    const double start = 1e-6;
    for (const double step : {0.2, -0.2}) {
        const auto wave = exponential(start, 0.9, step, tau, 3e-6, 0.5e-9);
        const double settled = settling_time(wave.time, wave.value, start, 0.9, 0.002);
        std::cout << "measure settling_time: step " << step << " V settles in " << settled * 1e9 << " ns" << std::endl;
        CHECK(settled == Approx(tau * std::log(0.2 / 0.002)).epsilon(1e-3));
        CHECK(settling_time(wave.time, wave.value, start, 0.9, 0.02) == Approx(tau * std::log(10.0)).epsilon(1e-3));
    }

    // Start between samples
    const auto wave = exponential(start, 0.9, 0.2, tau, 3e-6, 0.5e-9);
    CHECK(settling_time(wave.time, wave.value, start + 0.25e-9, 0.9, 0.002) ==
          Approx(tau * std::log(100.0) - 0.25e-9).epsilon(1e-3));

    // Settled at start
    CHECK(settling_time(wave.time, wave.value, 2.5e-6, 0.9, 0.002) == 0.0);
}

TEST_CASE("measure settling_time: a late glitch restarts the count", "[measure]") {
    const double tau = 100e-9;
    const double start = 1e-6;
    auto wave = exponential(start, 0.9, 0.2, tau, 3e-6, 0.5e-9);
    const std::size_t glitch = 4000;
    REQUIRE(wave.time[glitch] == Approx(2e-6));
    wave.value[glitch] = 0.91;
    const double after = wave.value[glitch + 1];
    const double fraction = (0.91 - 0.902) / (0.91 - after);
    const double expected = wave.time[glitch] + fraction * 0.5e-9 - start;
    CHECK(settling_time(wave.time, wave.value, start, 0.9, 0.002) == Approx(expected).epsilon(1e-9));
}

TEST_CASE("measure settling_time: unsettled or truncated waveforms throw", "[measure]") {
    const double tau = 100e-9;
    const double start = 1e-6;

    // Cut the record two time constants after the step
    const auto truncated = exponential(start, 0.9, 0.2, tau, start + 2 * tau, 0.5e-9);
    CHECK_THROWS_AS(settling_time(truncated.time, truncated.value, start, 0.9, 0.002), std::runtime_error);

    // Ring around the final value for ever
    Waveform ringing;
    for (int i = 0; i <= 2000; ++i) {
        ringing.time.push_back(i * 1e-9);
        ringing.value.push_back(0.9 + 0.01 * std::cos(i * 0.1));
    }
    CHECK_THROWS_AS(settling_time(ringing.time, ringing.value, 0.0, 0.9, 0.002), std::runtime_error);

    // Settle to a different value than asked
    const auto wave = exponential(start, 0.9, 0.2, tau, 3e-6, 0.5e-9);
    CHECK_THROWS_AS(settling_time(wave.time, wave.value, start, 0.95, 0.002), std::runtime_error);
    CHECK_THROWS_AS(settling_time(wave.time, wave.value, 3e-6, 0.9, 0.002), std::runtime_error);

    // Reject malformed input
    CHECK_THROWS_AS(settling_time({}, {}, 0.0, 0.9, 0.002), std::invalid_argument);
    CHECK_THROWS_AS(settling_time({0.0, 1.0}, {0.9}, 0.0, 0.9, 0.002), std::invalid_argument);
    CHECK_THROWS_AS(settling_time({0.0, 1.0, 1.0}, {0.9, 0.9, 0.9}, 0.0, 0.9, 0.002), std::invalid_argument);
    CHECK_THROWS_AS(settling_time(wave.time, wave.value, start, 0.9, 0.0), std::invalid_argument);
    CHECK_THROWS_AS(settling_time(wave.time, wave.value, -1.0, 0.9, 0.002), std::invalid_argument);
}

TEST_CASE("measure window_average: ramp and step", "[measure]") {
    // Rise from 0 to 1 V over 1 ns, then hold
    const std::vector<double> time{0.0, 1e-9, 3e-9};
    const std::vector<double> value{0.0, 1.0, 1.0};
    CHECK(window_average(time, value, 0.0, 1e-9) == Approx(0.5));
    CHECK(window_average(time, value, 0.5e-9, 2.5e-9) == Approx((0.75 * 0.5 + 1.5) / 2.0));
    CHECK(window_average(time, value, 1e-9, 3e-9) == Approx(1.0));
    CHECK_THROWS_AS(window_average(time, value, 2e-9, 1e-9), std::invalid_argument);
    CHECK_THROWS_AS(window_average(time, value, 0.0, 4e-9), std::invalid_argument);
    CHECK_THROWS_AS(window_average({}, {}, 0.0, 1e-9), std::invalid_argument);
}

TEST_CASE("measure crossings: rising and falling edges in order", "[measure]") {
    // Triangle 0, 1, 0, 1 V at 0, 1, 2, 3 ns, crossing 0.25 V four times
    const std::vector<double> time{0.0, 1e-9, 2e-9, 3e-9};
    const std::vector<double> value{0.0, 1.0, 0.0, 1.0};
    const auto found = crossings(time, value, 0.25, 0.0, 3e-9);
    REQUIRE(found.size() == 3);
    CHECK(found[0].time == Approx(0.25e-9));
    CHECK(found[0].rising);
    CHECK(found[1].time == Approx(1.75e-9));
    CHECK_FALSE(found[1].rising);
    CHECK(found[2].time == Approx(2.25e-9));
    CHECK(found[2].rising);

    // Keep only the window's crossings
    const auto later = crossings(time, value, 0.25, 1e-9, 3e-9);
    REQUIRE(later.size() == 2);
    CHECK(later[0].time == Approx(1.75e-9));
    CHECK(crossings(time, value, 2.0, 0.0, 3e-9).empty());
    CHECK_THROWS_AS(crossings(time, value, 0.25, 0.0, 4e-9), std::invalid_argument);
    CHECK_THROWS_AS(crossings(time, value, 0.25, 2e-9, 1e-9), std::invalid_argument);
}

TEST_CASE("measure symbol_averaged_common_mode: known symbol averages", "[measure]") {
    // Common mode 0.90, 0.92, a step to 0.86 at 30 % of symbol 2 over 2 % of a UI, then 0.86
    const double ui = 0.5e-9;
    const double origin = 0.13e-9;
    const std::vector<double> fraction{-0.5, 0.0, 0.02, 1.0, 2.0, 2.3, 2.32, 3.0, 3.4, 4.5};
    const std::vector<double> common{0.90, 0.90, 0.92, 0.92, 0.92, 0.92, 0.86, 0.86, 0.86, 0.86};
    const std::vector<double> differential{0.25, 0.25, -0.25, -0.25, 0.08, 0.08, -0.08, -0.08, 0.25, 0.25};
    std::vector<double> time;
    std::vector<double> positive;
    std::vector<double> negative;
    for (std::size_t i = 0; i < fraction.size(); ++i) {
        time.push_back(origin + fraction[i] * ui);
        positive.push_back(common[i] + 0.5 * differential[i]);
        negative.push_back(common[i] - 0.5 * differential[i]);
    }

    // Symbol 0 holds the 0.02 UI ramp from 0.90 to 0.92 at its start
    const std::vector<double> expected{0.01 * 0.90 + 0.01 * 0.92 + 0.98 * 0.92, 0.92,
                                       0.3 * 0.92 + 0.02 * 0.89 + 0.68 * 0.86, 0.86};
    const auto average = symbol_averaged_common_mode(time, positive, negative, origin, ui, 4);
    REQUIRE(average.size() == 4);
    for (std::size_t k = 0; k < 4; ++k) {
        std::cout << "measure common mode: symbol " << k << " " << average[k] << " V" << std::endl;
        CHECK(average[k] == Approx(expected[k]).margin(1e-12));
    }

    // Swapping the pads leaves the common mode alone
    const auto swapped = symbol_averaged_common_mode(time, negative, positive, origin, ui, 4);
    for (std::size_t k = 0; k < 4; ++k) {
        CHECK(swapped[k] == Approx(expected[k]).margin(1e-12));
    }

    CHECK_THROWS_AS(symbol_averaged_common_mode({}, {}, {}, 0.0, ui, 1), std::invalid_argument);
    CHECK_THROWS_AS(symbol_averaged_common_mode(time, positive, {0.9}, origin, ui, 4), std::invalid_argument);
    CHECK_THROWS_AS(symbol_averaged_common_mode(time, positive, negative, origin, 0.0, 4), std::invalid_argument);
    CHECK_THROWS_AS(symbol_averaged_common_mode(time, positive, negative, origin, ui, 0), std::invalid_argument);
    CHECK_THROWS_AS(symbol_averaged_common_mode(time, positive, negative, origin, ui, 5), std::invalid_argument);
    auto backwards = time;
    std::swap(backwards[1], backwards[2]);
    CHECK_THROWS_AS(symbol_averaged_common_mode(backwards, positive, negative, origin, ui, 4), std::invalid_argument);
}

TEST_CASE("measure energy_pj_per_bit: constant and pulsed currents", "[measure]") {
    // Hold 5 mA from 1.8 V for 10 ns and 40 bits: 1.8 * 5e-3 * 10e-9 / 40 = 2.25 pJ
    const std::vector<double> flat_time{0.0, 20e-9};
    const std::vector<double> flat_current{5e-3, 5e-3};
    CHECK(energy_pj_per_bit(flat_time, flat_current, 1.8, 5e-9, 15e-9, 40) == Approx(2.25));

    // Add 20 mA triangles 0.2 ns wide (2 pC each) every 2 ns to 1 mA, five in 10 ns and 4.5 in 9 ns
    std::vector<double> time{0.0};
    std::vector<double> current{1e-3};
    for (int pulse = 0; pulse < 6; ++pulse) {
        const double centre = 1e-9 + pulse * 2e-9;
        time.insert(time.end(), {centre - 0.1e-9, centre, centre + 0.1e-9});
        current.insert(current.end(), {1e-3, 21e-3, 1e-3});
    }
    time.push_back(20e-9);
    current.push_back(1e-3);
    const double expected = 1.8 * (1e-3 * 10e-9 + 5 * 2e-12) / 40 * 1e12;
    const double energy = energy_pj_per_bit(time, current, 1.8, 0.0, 10e-9, 40);
    std::cout << "measure energy: pulsed " << energy << " pJ/bit" << std::endl;
    CHECK(energy == Approx(expected).epsilon(1e-12));
    CHECK(energy_pj_per_bit(time, current, 1.8, 0.0, 9e-9, 40) ==
          Approx(1.8 * (1e-3 * 9e-9 + 4.5 * 2e-12) / 40 * 1e12).epsilon(1e-12));

    // Negate ngspice's i(vsource), which flows into the source's + terminal
    std::vector<double> source_current(current.size());
    for (std::size_t i = 0; i < current.size(); ++i) {
        source_current[i] = -current[i];
    }
    CHECK(energy_pj_per_bit(time, source_current, 1.8, 0.0, 10e-9, 40) == Approx(-expected));

    CHECK_THROWS_AS(energy_pj_per_bit({}, {}, 1.8, 0.0, 1e-9, 40), std::invalid_argument);
    CHECK_THROWS_AS(energy_pj_per_bit(time, {1e-3}, 1.8, 0.0, 1e-9, 40), std::invalid_argument);
    CHECK_THROWS_AS(energy_pj_per_bit(time, current, 1.8, 5e-9, 5e-9, 40), std::invalid_argument);
    CHECK_THROWS_AS(energy_pj_per_bit(time, current, 1.8, 6e-9, 5e-9, 40), std::invalid_argument);
    CHECK_THROWS_AS(energy_pj_per_bit(time, current, 1.8, 0.0, 30e-9, 40), std::invalid_argument);
    CHECK_THROWS_AS(energy_pj_per_bit(time, current, 1.8, 0.0, 10e-9, 0), std::invalid_argument);
    CHECK_THROWS_AS(energy_pj_per_bit({0.0, 0.0}, {1e-3, 1e-3}, 1.8, 0.0, 1e-9, 40), std::invalid_argument);
}

TEST_CASE("measure supply_ripple: sine less a common ground bounce", "[measure]") {
    // Supply 1.8 V + 40 mV and ground 15 mV of the same sine: the local supply moves 25 mV
    std::vector<double> time, supply, ground;
    const double period = 10e-9;
    for (int i = 0; i <= 4000; ++i) {
        const double t = i * 1e-11;
        const double wave = std::sin(2 * M_PI * t / period);
        time.push_back(t);
        supply.push_back(1.8 + 0.040 * wave);
        ground.push_back(0.015 * wave);
    }
    const double ripple = supply_ripple(time, supply, ground, 5e-9, 35e-9);
    std::cout << "measure supply ripple: sine " << 1e3 * ripple << " mV" << std::endl;
    CHECK(ripple == Approx(0.025).epsilon(1e-3));

    // A ground with the opposite sign adds to the supply's move
    for (auto& volts : ground)
        volts = -volts;
    CHECK(supply_ripple(time, supply, ground, 5e-9, 35e-9) == Approx(0.055).epsilon(1e-3));
}

TEST_CASE("measure supply_ripple: the larger of a dip and a peak, in both orders", "[measure]") {
    // 1.7 V with a 0.2 ns triangle of -60 mV at 2 ns and of +20 mV at 6 ns, over 10 ns, and swapped
    const std::vector<double> time{0.0, 1.9e-9, 2e-9, 2.1e-9, 5.9e-9, 6e-9, 6.1e-9, 10e-9, 12e-9, 12.1e-9, 12.2e-9};
    const std::vector<double> ground(time.size(), 0.0);
    const std::vector<double> dip_first{1.7, 1.7, 1.64, 1.7, 1.7, 1.72, 1.7, 1.7, 1.7, 1.9, 1.7};
    const std::vector<double> peak_first{1.7, 1.7, 1.76, 1.7, 1.7, 1.68, 1.7, 1.7, 1.7, 1.9, 1.7};
    const double dip_mean = 1.7 + (-0.06 + 0.02) * 0.1e-9 / 10e-9;
    const double peak_mean = 1.7 + (0.06 - 0.02) * 0.1e-9 / 10e-9;
    CHECK(supply_ripple(time, dip_first, ground, 0.0, 10e-9) == Approx(dip_mean - 1.64).epsilon(1e-9));
    CHECK(supply_ripple(time, peak_first, ground, 0.0, 10e-9) == Approx(1.76 - peak_mean).epsilon(1e-9));

    // The 200 mV spike at 12.1 ns lies outside the window and counts only inside a longer one
    CHECK(supply_ripple(time, dip_first, ground, 0.0, 10e-9) < 0.07);
    CHECK(supply_ripple(time, dip_first, ground, 0.0, 12.2e-9) > 0.19);
}

TEST_CASE("measure supply_ripple: missing or garbled input throws", "[measure]") {
    const std::vector<double> time{0.0, 1e-9, 2e-9};
    const std::vector<double> supply{1.8, 1.79, 1.8};
    const std::vector<double> ground{0.0, 0.01, 0.0};
    CHECK(supply_ripple(time, supply, ground, 0.0, 2e-9) > 0);
    CHECK_THROWS_AS(supply_ripple({}, {}, {}, 0.0, 1e-9), std::invalid_argument);
    CHECK_THROWS_AS(supply_ripple(time, supply, {}, 0.0, 2e-9), std::invalid_argument);
    CHECK_THROWS_AS(supply_ripple(time, supply, {0.0, 0.0}, 0.0, 2e-9), std::invalid_argument);
    CHECK_THROWS_AS(supply_ripple(time, {1.8, NAN, 1.8}, ground, 0.0, 2e-9), std::invalid_argument);
    CHECK_THROWS_AS(supply_ripple({0.0, 2e-9, 1e-9}, supply, ground, 0.0, 1e-9), std::invalid_argument);
    CHECK_THROWS_AS(supply_ripple(time, supply, ground, 0.0, 3e-9), std::invalid_argument);
    CHECK_THROWS_AS(supply_ripple(time, supply, ground, 1e-9, 1e-9), std::invalid_argument);
}

TEST_CASE("measure Prbs7: first bits and period", "[measure]") {
    // Trace from seed 1111111 (bit 6 down to bit 0), new bit = bit 6 xor bit 5:
    //   steps 1-6 shift in 0 (1111110 ... 1000000), step 7 shifts in 1 (0000001),
    //   steps 8-12 shift in 0 (0100000), steps 13-14 shift in 1 (1000001, 0000011)
    const std::vector<int> first{0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1};
    Prbs7 generator;
    std::vector<int> bits;
    for (int i = 0; i < 14; ++i) {
        bits.push_back(generator.next());
    }
    CHECK(bits == first);
    CHECK(generator.state() == 0x03);

    // Count steps back to the seed and the ones in one period
    Prbs7 cycle(0x7f);
    int period = 0;
    int ones = 0;
    do {
        ones += cycle.next();
        ++period;
    } while (cycle.state() != 0x7f && period < 1000);
    std::cout << "measure Prbs7: period " << period << ", " << ones << " ones" << std::endl;
    CHECK(period == 127);
    CHECK(ones == 64);

    CHECK_THROWS_AS(Prbs7(0), std::invalid_argument);
    CHECK_THROWS_AS(Prbs7(0x80), std::invalid_argument);
}

TEST_CASE("measure Gray map: both directions", "[measure]") {
    CHECK(gray_to_level(0, 0) == 0);
    CHECK(gray_to_level(0, 1) == 1);
    CHECK(gray_to_level(1, 1) == 2);
    CHECK(gray_to_level(1, 0) == 3);
    CHECK(level_to_gray(0) == std::array<int, 2>{0, 0});
    CHECK(level_to_gray(1) == std::array<int, 2>{0, 1});
    CHECK(level_to_gray(2) == std::array<int, 2>{1, 1});
    CHECK(level_to_gray(3) == std::array<int, 2>{1, 0});
    for (int level = 0; level < 4; ++level) {
        const auto gray = level_to_gray(level);
        CHECK(gray_to_level(gray[0], gray[1]) == level);
    }
    CHECK_THROWS_AS(gray_to_level(2, 0), std::invalid_argument);
    CHECK_THROWS_AS(gray_to_level(0, -1), std::invalid_argument);
    CHECK_THROWS_AS(level_to_gray(4), std::invalid_argument);
    CHECK_THROWS_AS(level_to_gray(-1), std::invalid_argument);
}

TEST_CASE("measure check_prbs7: lag and errors", "[measure]") {
    // Send 254 bits behind five leading bits
    Prbs7 generator(0x7f);
    std::vector<int> clean{1, 1, 0, 1, 0};
    for (int i = 0; i < 254; ++i) {
        clean.push_back(generator.next());
    }
    const auto found = check_prbs7(clean, 0x7f, 16);
    std::cout << "measure check_prbs7: clean stream at lag " << found.lag << ", " << found.errors << " errors"
              << std::endl;
    CHECK(found.lag == 5);
    CHECK(found.errors == 0);
    CHECK(found.compared == 254);

    // Flip three bits
    auto flipped = clean;
    for (const int position : {10, 100, 250}) {
        flipped[position] ^= 1;
    }
    const auto three = check_prbs7(flipped, 0x7f, 16);
    CHECK(three.lag == 5);
    CHECK(three.errors == 3);
    CHECK(three.compared == 254);

    // Rotate the bit order inside every 8-bit group by one and by four places
    for (const int places : {1, 4}) {
        auto rotated = clean;
        for (std::size_t group = 5; group + 8 <= rotated.size(); group += 8) {
            for (int i = 0; i < 8; ++i) {
                rotated[group + i] = clean[group + (i + places) % 8];
            }
        }
        const auto scrambled = check_prbs7(rotated, 0x7f, 16);
        std::cout << "measure check_prbs7: groups rotated by " << places << " give " << scrambled.errors
                  << " errors of " << scrambled.compared << " at lag " << scrambled.lag << std::endl;
        CHECK(scrambled.errors > (places == 1 ? 10 : scrambled.compared / 5));
    }

    // Search short of the true lag
    CHECK(check_prbs7(clean, 0x7f, 3).errors > 50);

    CHECK_THROWS_AS(check_prbs7({}, 0x7f, 0), std::invalid_argument);
    CHECK_THROWS_AS(check_prbs7({0, 1, 2}, 0x7f, 0), std::invalid_argument);
    CHECK_THROWS_AS(check_prbs7(clean, 0x7f, 259), std::invalid_argument);
    CHECK_THROWS_AS(check_prbs7(clean, 0x7f, -1), std::invalid_argument);
    CHECK_THROWS_AS(check_prbs7(clean, 0x00, 16), std::invalid_argument);
}
