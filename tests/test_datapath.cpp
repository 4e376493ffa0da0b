// Data path co-simulation test
#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <iostream>
#include <string>
#include <vector>

#include "measure/measure.hpp"
#include "measure/waveform.hpp"
#include "support/cosim.hpp"

namespace {

// The deck's supply and the tco it passes to datapath_cosim
constexpr double threshold = 0.9;
constexpr double tco = 0.8e-9;
constexpr double output_delay_tolerance = 30e-12;

// Crossings of the threshold
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              bool rising) {
    return ribtx4::testing::threshold_crossings(time, value, threshold, rising);
}

std::string stream_name(char stream, int bit) {
    return std::string("v(d") + stream + std::to_string(bit) + ")";
}

}  // namespace

TEST_CASE("co-simulated data path sends PRBS7 as Gray symbols, bit k in UI k", "[datapath]") {
    const auto plot = ribtx4::testing::run_cosimulation(RIBTX4_ROOT, "tx_datapath.vvp", "datapath_cosim.sp", "datapath");
    const auto& time = plot.vector("time");
    const auto clock_rises = crossings(time, plot.vector("v(ck250)"), true);
    const auto reset_rises = crossings(time, plot.vector("v(rst_n)"), true);
    REQUIRE(reset_rises.size() == 1);
    const double release = reset_rises.front();

    // Output edges follow ck250 by tco
    std::cout << "datapath: checking output delays" << std::endl;
    long edges = 0;
    long late_or_early = 0;
    for (char stream : {'m', 'l'}) {
        for (int bit = 0; bit < 8; ++bit) {
            const auto& value = plot.vector(stream_name(stream, bit));
            for (bool rising : {true, false}) {
                for (double edge : crossings(time, value, rising)) {
                    auto after = std::upper_bound(clock_rises.begin(), clock_rises.end(), edge);
                    REQUIRE(after != clock_rises.begin());
                    const double delay = edge - *(after - 1);
                    if (delay < tco || delay > tco + output_delay_tolerance) {
                        std::cout << "datapath: " << stream_name(stream, bit) << " edge at " << edge
                                  << " s is " << delay << " s after ck250" << std::endl;
                        ++late_or_early;
                    }
                    ++edges;
                }
            }
        }
    }
    std::cout << "datapath: " << edges << " output edges checked" << std::endl;
    CHECK(late_or_early == 0);
    REQUIRE(edges > 100);

    // Symbols from each ck250 cycle after reset release, bit k in UI k
    std::vector<int> received;
    for (double rise : clock_rises) {
        const double sample = rise + tco + 0.5e-9;
        if (rise < release || sample > time.back())
            continue;
        for (int bit = 0; bit < 8; ++bit) {
            const int msb = ribtx4::sample_at(time, plot.vector(stream_name('m', bit)), sample) > threshold;
            const int lsb = ribtx4::sample_at(time, plot.vector(stream_name('l', bit)), sample) > threshold;
            const auto gray = ribtx4::level_to_gray(2 * msb + lsb);
            received.push_back(gray[0]);
            received.push_back(gray[1]);
        }
    }
    std::cout << "datapath: " << received.size() << " bits received" << std::endl;
    REQUIRE(received.size() >= 256);

    // Alignment with the PRBS7 sequence from its seed
    const int max_lag = 127;
    ribtx4::Prbs7 generator(0x7f);
    std::vector<int> expected(received.size() + max_lag);
    for (auto& bit : expected)
        bit = generator.next();
    int best_lag = -1;
    long best_errors = static_cast<long>(received.size()) + 1;
    for (int lag = 0; lag <= max_lag; ++lag) {
        long errors = 0;
        for (size_t i = 0; i < received.size(); ++i)
            errors += received[i] != expected[i + lag];
        if (errors < best_errors) {
            best_errors = errors;
            best_lag = lag;
        }
    }
    std::cout << "datapath: lag " << best_lag << " bits, " << best_errors << " errors in "
              << received.size() << " bits" << std::endl;

    // The first cycle after release carries the first PRBS7 bits
    CHECK(best_lag == 0);
    CHECK(best_errors == 0);
}
