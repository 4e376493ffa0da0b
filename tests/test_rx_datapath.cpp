// Receiver data path co-simulation test
#include <catch2/catch_test_macros.hpp>

#include <cstdlib>
#include <iostream>
#include <string>
#include <vector>

#include "measure/measure.hpp"
#include "measure/waveform.hpp"
#include "support/cosim.hpp"

namespace {

// The deck's supply
constexpr double threshold = 0.9;

// Crossings of the threshold
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              bool rising) {
    return ribtx4::testing::threshold_crossings(time, value, threshold, rising);
}

// A 12-bit counter from its pins, bit 0 first
long counter(const ribtx4::RawPlot& plot, const std::string& name, double t) {
    const auto& time = plot.vector("time");
    long value = 0;
    for (int bit = 0; bit < 12; ++bit) {
        const auto& pin = plot.vector("v(" + name + std::to_string(bit) + ")");
        if (ribtx4::sample_at(time, pin, t) > threshold)
            value |= 1L << bit;
    }
    return value;
}

// Transmitter's PRBS7 from its seed
std::vector<int> transmitter_bits(size_t count) {
    ribtx4::Prbs7 generator(0x7f);
    std::vector<int> bits(count);
    for (auto& bit : bits)
        bit = generator.next();
    return bits;
}

}  // namespace

TEST_CASE("centre stream of PRBS7 pairs is PRBS7, second bit 64 symbols ahead", "[rx_datapath]") {
    // Two periods of symbols and the 64 after them
    const int symbols = 2 * 127 + 64 + 7;
    const auto bits = transmitter_bits(2 * symbols);
    std::vector<int> centre(symbols);
    std::vector<int> second(symbols);
    for (int n = 0; n < symbols; ++n) {
        const auto gray = ribtx4::level_to_gray(2 * bits[2 * n] + (bits[2 * n] ^ bits[2 * n + 1]));
        centre[n] = gray[0];
        second[n] = gray[1];
    }

    std::cout << "rx_datapath: checking the centre recurrence and the 64-symbol lead" << std::endl;
    long recurrence_misses = 0;
    long lead_misses = 0;
    for (int n = 7; n < symbols; ++n)
        recurrence_misses += centre[n] != (centre[n - 6] ^ centre[n - 7]);
    for (int n = 0; n + 64 < symbols; ++n)
        lead_misses += second[n] != centre[n + 64];
    std::cout << "rx_datapath: " << recurrence_misses << " recurrence misses, " << lead_misses
              << " lead misses in " << symbols << " symbols" << std::endl;
    CHECK(recurrence_misses == 0);
    CHECK(lead_misses == 0);
}

TEST_CASE("co-simulated receiver data path locks on PRBS7 and counts a planted symbol",
          "[rx_datapath]") {
    const auto plot = ribtx4::testing::run_cosimulation(RIBTX4_ROOT, "rx_datapath.so", "rx_datapath_cosim.sp", "rx_datapath");
    const auto& time = plot.vector("time");
    const auto clock_falls = crossings(time, plot.vector("v(rck250)"), false);
    const auto reset_rises = crossings(time, plot.vector("v(rst_n)"), true);
    REQUIRE(reset_rises.size() == 1);
    REQUIRE(clock_falls.size() >= 40);

    // Symbols on d at each falling edge, centre slicer first
    std::cout << "rx_datapath: decoding the deck's thermometer codes" << std::endl;
    std::vector<int> received;
    for (double fall : clock_falls) {
        for (int k = 0; k < 8; ++k) {
            int level = 0;
            for (int j = 0; j < 3; ++j) {
                const auto& pin = plot.vector("v(d" + std::to_string(3 * k + j) + ")");
                level += ribtx4::sample_at(time, pin, fall) > threshold;
            }
            const auto gray = ribtx4::level_to_gray(level);
            received.push_back(gray[0]);
            received.push_back(gray[1]);
        }
    }

    // The deck's stream is the transmitter's, but for the planted symbol
    const auto sent = transmitter_bits(received.size());
    std::vector<size_t> wrong_bits;
    for (size_t i = 0; i < received.size(); ++i)
        if (received[i] != sent[i])
            wrong_bits.push_back(i);
    std::cout << "rx_datapath: " << wrong_bits.size() << " planted bit errors in " << received.size()
              << " bits" << std::endl;
    REQUIRE(wrong_bits.size() == 2);
    REQUIRE(wrong_bits[0] / 2 == wrong_bits[1] / 2);

    // Counters mid-way through the cycle before the planted symbol counts
    // d taken on falling edge N reaches the counters on falling edge N + 1.
    const size_t planted_fall = wrong_bits[0] / 16;
    REQUIRE(planted_fall + 2 < clock_falls.size());
    const double before = clock_falls[planted_fall + 1] - 2e-9;
    const double after = clock_falls.back() + 1e-9;
    REQUIRE(after < time.back());
    const bool locked_before = ribtx4::sample_at(time, plot.vector("v(locked)"), before) > threshold;
    const long errors_before = counter(plot, "errors", before);
    const long compared_before = counter(plot, "compared", before);
    const long errors_after = counter(plot, "errors", after);
    const long compared_after = counter(plot, "compared", after);
    std::cout << "rx_datapath: before the planted symbol locked " << locked_before << ", errors "
              << errors_before << ", compared " << compared_before << std::endl;
    std::cout << "rx_datapath: at the end errors " << errors_after << ", compared " << compared_after
              << std::endl;
    CHECK(locked_before);
    CHECK(errors_before == 0);
    CHECK(compared_before >= 254);
    CHECK(errors_after == 2);

    // Every falling edge after the one before the planted symbol compared 16 bits
    const long later_edges = static_cast<long>(clock_falls.size() - planted_fall - 1);
    CHECK(compared_after == compared_before + 16 * later_edges);
}
