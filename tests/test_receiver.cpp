// Receiver measurement tests
#include "measure/receiver.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <array>
#include <iostream>
#include <stdexcept>
#include <vector>

#include "measure/measure.hpp"
#include "measure/trace.hpp"

using namespace ribtx4;
using Catch::Approx;

namespace {

// Each of the 16 level pairs once, cyclic
const std::vector<int> every_transition{0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3};
const std::array<double, 4> volts{-0.3, -0.1, 0.1, 0.3};
constexpr double ui = 0.5e-9;

struct Waveform {
    std::vector<double> time;
    std::vector<double> value;
};

// Symbols held for a UI each, moving to the next over rise UI centred on each boundary, the
// whole shifted late by delay UI, with a UI of the first and last level at either end
Waveform held_symbols(const std::vector<int>& symbols, double ui, double rise, double delay)
{
    Waveform wave;
    const double half = 0.5 * rise * ui;
    const double shift = delay * ui;
    wave.time.push_back(-2 * ui + shift);
    wave.value.push_back(volts[symbols.front()]);
    for (std::size_t k = 1; k < symbols.size(); ++k) {
        const double boundary = static_cast<double>(k) * ui + shift;
        wave.time.push_back(boundary - half);
        wave.value.push_back(volts[symbols[k - 1]]);
        wave.time.push_back(boundary + half);
        wave.value.push_back(volts[symbols[k]]);
    }
    wave.time.push_back(static_cast<double>(symbols.size() + 2) * ui + shift);
    wave.value.push_back(volts[symbols.back()]);
    return wave;
}

std::vector<int> repeat(const std::vector<int>& pattern, int times)
{
    std::vector<int> out;
    for (int i = 0; i < times; ++i)
        out.insert(out.end(), pattern.begin(), pattern.end());
    return out;
}

// Eye span of every transition three times over, held with the given edge and delay
EyeSpan held_span(double rise, double delay)
{
    const auto symbols = repeat(every_transition, 3);
    const Waveform wave = held_symbols(symbols, ui, rise, delay);
    return measure_eye_span(wave.time, wave.value, 0, ui, symbols);
}

}  // namespace

TEST_CASE("eye span of held symbols sits in the middle of the UI")
{
    std::cout << "test_receiver: eye span, no delay\n";
    const EyeSpan span = held_span(0.02, 0);
    // Every eye closes where a full swing is three quarters through its edge, rise/4 past a boundary
    CHECK(span.middle_ui() == Approx(0.5).margin(0.002));
    CHECK(span.width_ui() == Approx(0.99).margin(0.002));
    CHECK(span.opening_v == Approx(0.2).margin(1e-9));
}

TEST_CASE("eye span follows a late waveform, not an early one")
{
    std::cout << "test_receiver: eye span, delays of +0.2 and -0.3 UI\n";
    CHECK(held_span(0.02, 0.2).middle_ui() == Approx(0.7).margin(0.002));
    CHECK(held_span(0.02, -0.3).middle_ui() == Approx(0.2).margin(0.002));
}

TEST_CASE("eye span of slow edges is narrower")
{
    std::cout << "test_receiver: eye span, 40 % edges\n";
    const EyeSpan span = held_span(0.4, 0);
    CHECK(span.middle_ui() == Approx(0.5).margin(0.002));
    CHECK(span.width_ui() == Approx(0.8).margin(0.002));
}

TEST_CASE("eye span fails on wrong symbols, a short waveform and garbled time")
{
    std::cout << "test_receiver: eye span failures\n";
    const auto symbols = repeat(every_transition, 3);
    const Waveform wave = held_symbols(symbols, ui, 0.02, 0);
    std::vector<int> swapped = symbols;
    for (auto& level : swapped)
        level = 3 - level;
    CHECK_THROWS_AS(measure_eye_span(wave.time, wave.value, 0, ui, swapped), std::runtime_error);
    const std::vector<double> short_time(wave.time.begin(), wave.time.end() - 4);
    const std::vector<double> short_value(wave.value.begin(), wave.value.end() - 4);
    CHECK_THROWS_AS(measure_eye_span(short_time, short_value, 0, ui, symbols), std::invalid_argument);
    Waveform garbled = wave;
    std::swap(garbled.time[5], garbled.time[6]);
    CHECK_THROWS_AS(measure_eye_span(garbled.time, garbled.value, 0, ui, symbols), std::invalid_argument);
    CHECK_THROWS_AS(measure_eye_span(wave.time, wave.value, 0, ui, std::vector<int>{0, 1, 2, 2}),
                    std::invalid_argument);
}

TEST_CASE("slicer gap takes the worst sample of each side, in either order")
{
    std::cout << "test_receiver: slicer gap\n";
    const std::vector<double> samples{-0.30, -0.12, 0.08, 0.11, -0.09, 0.28};
    const std::vector<int> levels{0, 1, 2, 2, 1, 3};
    const SlicerGap centre = slicer_gap(samples, levels, 1);
    CHECK(centre.lower_max_v == Approx(-0.09));
    CHECK(centre.upper_min_v == Approx(0.08));
    CHECK(centre.middle_v() == Approx(-0.005));
    CHECK(centre.lower_count == 3);
    CHECK(centre.upper_count == 3);
    const std::vector<double> reversed(samples.rbegin(), samples.rend());
    const std::vector<int> reversed_levels(levels.rbegin(), levels.rend());
    CHECK(slicer_gap(reversed, reversed_levels, 1).gap_v() == Approx(0.17));
    const SlicerGap upper = slicer_gap(samples, levels, 2);
    CHECK(upper.lower_max_v == Approx(0.11));
    CHECK(upper.upper_min_v == Approx(0.28));
    CHECK_THROWS_AS(slicer_gap(samples, std::vector<int>{0, 0, 0, 0, 0, 0}, 1), std::invalid_argument);
    CHECK_THROWS_AS(slicer_gap(samples, levels, 3), std::invalid_argument);
    CHECK_THROWS_AS(slicer_gap(samples, std::vector<int>{0, 1}, 1), std::invalid_argument);
}

TEST_CASE("slicer margin is negative for a wrong decision")
{
    std::cout << "test_receiver: slicer margin\n";
    const std::vector<double> samples{-0.30, -0.12, 0.08, 0.11, -0.09, 0.28};
    const std::vector<int> levels{0, 1, 2, 2, 1, 3};
    CHECK(slicer_margin(samples, levels, 1, 0.0) == Approx(0.08));
    CHECK(slicer_margin(samples, levels, 1, -0.02) == Approx(0.07));
    CHECK(slicer_margin(samples, levels, 1, 0.09) == Approx(-0.01));
    CHECK(slicer_margin(samples, levels, 0, -0.2) == Approx(0.08));
    CHECK_THROWS_AS(slicer_margin({}, {}, 1, 0.0), std::invalid_argument);
}

TEST_CASE("nearest code picks the closest entry and the lower of a tie")
{
    std::cout << "test_receiver: nearest code\n";
    const std::vector<double> rising{-0.05, -0.03, -0.01, 0.01, 0.03};
    CHECK(nearest_code(rising, 0.012) == 3);
    CHECK(nearest_code(rising, 0.0) == 2);
    CHECK(nearest_code(rising, -1.0) == 0);
    const std::vector<double> falling(rising.rbegin(), rising.rend());
    CHECK(nearest_code(falling, 0.012) == 1);
    CHECK_THROWS_AS(nearest_code({}, 0.0), std::invalid_argument);
}

TEST_CASE("interpolation is linear between samples and clamped at the ends")
{
    std::cout << "test_receiver: interpolation\n";
    const std::vector<double> time{0.0, 1.0, 3.0};
    const std::vector<double> value{2.0, 4.0, 0.0};
    CHECK(interpolate(time, value, 0.5) == Approx(3.0));
    CHECK(interpolate(time, value, 2.0) == Approx(2.0));
    CHECK(interpolate(time, value, -1.0) == 2.0);
    CHECK(interpolate(time, value, 9.0) == 0.0);
    // A sample's own time gives the sample exactly
    const std::vector<double> uneven{0.1, 0.7, 0.3};
    CHECK(interpolate(time, uneven, 0.0) == 0.1);
    CHECK(interpolate(time, uneven, 1.0) == 0.7);
    CHECK(interpolate(time, uneven, 3.0) == 0.3);
    CHECK(interpolate(time, value, 1.5) == sample_at(time, value, 1.5));
}

TEST_CASE("source current reads i(source) or source#branch")
{
    std::cout << "test_receiver: source current\n";
    RawPlot plot;
    plot.names = {"time", "i(vdd)", "vss#branch"};
    plot.real = {{0.0, 1.0}, {-1e-3, -2e-3}, {3e-3, 4e-3}};
    CHECK(source_current(plot, "vdd") == plot.real[1]);
    CHECK(source_current(plot, "vss") == plot.real[2]);
    CHECK_THROWS_AS(source_current(plot, "vref"), std::runtime_error);
}

TEST_CASE("PRBS7 symbols follow the generator two bits a symbol")
{
    std::cout << "test_receiver: PRBS7 symbols\n";
    const auto symbols = prbs7_symbols(2 * 127);
    Prbs7 generator(0x7f);
    for (const int symbol : symbols) {
        const int msb = generator.next();
        const int lsb = generator.next();
        CHECK(symbol == gray_to_level(msb, lsb));
    }
    // Two periods of 127 bits make one of 127 symbols
    for (int k = 0; k < 127; ++k)
        CHECK(symbols[k] == symbols[k + 127]);
}
