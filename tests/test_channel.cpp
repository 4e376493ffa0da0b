// Flex channel check
#include <catch2/catch_test_macros.hpp>

#include <fftw3.h>
#include <stdlib.h>

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "measure/waveform.hpp"
#include "support/scratch.hpp"

namespace {

namespace fs = std::filesystem;
using Complex = std::complex<double>;

const double pi = 3.14159265358979323846;

// Pulse of the pulse deck: 1 V differential open circuit, rising from 100 ps,
// 30 ps edges, 500 ps between the 50 % points. Keep these equal to its sources.
const double pulse_delay = 100e-12;
const double pulse_edge = 30e-12;
const double pulse_width = 500e-12;
const double unit_interval = 500e-12;

// Limits of the comparison
const double peak_tolerance = 0.03;
const double peak_time_tolerance = 20e-12;
const double rms_tolerance = 0.02;
const double compare_window = 5e-9;
const double compare_step = 1e-12;

const ribtx4::testing::ScratchFolder& scratch() {
    static ribtx4::testing::ScratchFolder folder("ribtx4_channel");
    return folder;
}

// Run one deck of channel/ and read its raw file
ribtx4::RawPlot run_deck(const std::string& deck, const std::string& name) {
    const fs::path deck_path = fs::path(RIBTX4_ROOT) / "channel" / deck;
    const fs::path raw = scratch().path() / (name + ".raw");
    const fs::path log = scratch().path() / (name + ".log");
    std::cout << "channel: running " << deck << " in " << scratch().path().string() << std::endl;

    const int status = ribtx4::testing::run_ngspice(scratch(), deck_path, raw, name + ".log");
    if (status != 0) {
        std::ifstream text(log);
        std::cout << text.rdbuf() << std::endl;
        throw std::runtime_error("ngspice failed on " + deck);
    }

    std::vector<ribtx4::RawPlot> plots = ribtx4::read_raw(raw.string());
    if (plots.empty()) {
        throw std::runtime_error("no plot in " + raw.string());
    }
    std::cout << "channel: read " << plots.back().plot_name << " from " << raw.filename().string()
              << std::endl;
    return plots.back();
}

// Far-end differential voltage for 1 V of differential source, on a uniform grid from DC
struct Transfer {
    std::vector<double> frequency;
    std::vector<Complex> response;
    double step() const { return frequency[1] - frequency[0]; }
    Complex sdd21(std::size_t index) const { return 2.0 * response[index]; }
    double loss_db(double at) const {
        const auto index = static_cast<std::size_t>(std::lround(at / step()));
        if (index >= frequency.size() || std::abs(frequency[index] - at) > 1e-6 * at) {
            throw std::runtime_error("frequency off the grid");
        }
        return -20.0 * std::log10(std::abs(sdd21(index)));
    }
};

const Transfer& transfer() {
    static const Transfer result = [] {
        const ribtx4::RawPlot plot = run_deck("flex_channel_ac.sp", "ac");
        const auto& frequency = plot.complex_vector("frequency");
        const auto& positive = plot.complex_vector("v(far_p)");
        const auto& negative = plot.complex_vector("v(far_n)");

        Transfer transfer;
        for (std::size_t point = 0; point < frequency.size(); ++point) {
            transfer.frequency.push_back(frequency[point].real());
            transfer.response.push_back(positive[point] - negative[point]);
        }
        return transfer;
    }();
    return result;
}

struct Waveform {
    std::vector<double> time;
    std::vector<double> value;
};

const Waveform& transient() {
    static const Waveform result = [] {
        const ribtx4::RawPlot plot = run_deck("flex_channel_pulse.sp", "pulse");
        const auto& positive = plot.vector("v(far_p)");
        const auto& negative = plot.vector("v(far_n)");

        Waveform waveform;
        waveform.time = plot.vector("time");
        for (std::size_t point = 0; point < positive.size(); ++point) {
            waveform.value.push_back(positive[point] - negative[point]);
        }
        return waveform;
    }();
    return result;
}

double sinc(double x) {
    return x == 0.0 ? 1.0 : std::sin(pi * x) / (pi * x);
}

// Spectrum of the trapezoid: a 500 ps rectangle convolved with a 30 ps one
Complex pulse_spectrum(double frequency) {
    const double centre = pulse_delay + pulse_edge + (pulse_width - pulse_edge) / 2;
    return pulse_width * sinc(frequency * pulse_width) * sinc(frequency * pulse_edge) *
           std::polar(1.0, -2 * pi * frequency * centre);
}

// Pulse response as the inverse FFT of S21 times the incident wave, half the source
Waveform pulse_response_from_s21(const Transfer& transfer) {
    const double step = transfer.step();
    const auto size = static_cast<std::size_t>(std::lround(1.0 / (step * compare_step)));
    if (size / 2 + 1 < transfer.frequency.size()) {
        throw std::runtime_error("sweep too fine for a 1 ps inverse FFT");
    }

    fftw_complex* spectrum = fftw_alloc_complex(size / 2 + 1);
    double* samples = fftw_alloc_real(size);
    fftw_plan plan = fftw_plan_dft_c2r_1d(static_cast<int>(size), spectrum, samples, FFTW_ESTIMATE);

    // Zero past the sweep, where S21 is already below -100 dB
    for (std::size_t bin = 0; bin < size / 2 + 1; ++bin) {
        Complex value = 0.0;
        if (bin < transfer.frequency.size()) {
            value = transfer.sdd21(bin) / 2.0 * pulse_spectrum(transfer.frequency[bin]);
        }
        spectrum[bin][0] = value.real();
        spectrum[bin][1] = bin == 0 ? 0.0 : value.imag();
    }
    fftw_execute(plan);

    Waveform waveform;
    for (std::size_t index = 0; index < size; ++index) {
        waveform.time.push_back(static_cast<double>(index) / (static_cast<double>(size) * step));
        waveform.value.push_back(samples[index] * step);
    }

    fftw_destroy_plan(plan);
    fftw_free(samples);
    fftw_free(spectrum);
    return waveform;
}

struct Comparison {
    double peak_reference = 0;
    double peak_candidate = 0;
    double peak_time_reference = 0;
    double peak_time_candidate = 0;
    double rms_difference = 0;

    bool peak_agrees() const {
        return std::abs(peak_candidate - peak_reference) <= peak_tolerance * peak_reference;
    }
    bool peak_time_agrees() const {
        return std::abs(peak_time_candidate - peak_time_reference) <= peak_time_tolerance;
    }
    bool shape_agrees() const { return rms_difference <= rms_tolerance * peak_reference; }
    bool agrees() const { return peak_agrees() && peak_time_agrees() && shape_agrees(); }
};

// Compare two waveforms on a 1 ps grid over the first 5 ns; the reference is read at t - shift
Comparison compare(const Waveform& reference, const Waveform& candidate, double shift) {
    Comparison result;
    result.peak_reference = -1e9;
    result.peak_candidate = -1e9;
    double sum_squares = 0;
    long count = 0;

    const auto steps = static_cast<long>(std::lround(compare_window / compare_step));
    for (long step = 0; step <= steps; ++step) {
        const double time = static_cast<double>(step) * compare_step;
        const double expected = ribtx4::sample_at(reference.time, reference.value, time - shift);
        const double seen = ribtx4::sample_at(candidate.time, candidate.value, time);
        if (expected > result.peak_reference) {
            result.peak_reference = expected;
            result.peak_time_reference = time;
        }
        if (seen > result.peak_candidate) {
            result.peak_candidate = seen;
            result.peak_time_candidate = time;
        }
        sum_squares += (seen - expected) * (seen - expected);
        ++count;
    }
    result.rms_difference = std::sqrt(sum_squares / static_cast<double>(count));
    return result;
}

void print(const std::string& label, const Comparison& comparison) {
    std::cout << std::fixed << std::setprecision(4) << "channel: " << label << ": peak "
              << comparison.peak_candidate << " V against " << comparison.peak_reference
              << " V, at " << std::setprecision(1) << comparison.peak_time_candidate * 1e12
              << " ps against " << comparison.peak_time_reference * 1e12 << " ps, rms difference "
              << std::setprecision(2) << 100 * comparison.rms_difference / comparison.peak_reference
              << " % of the peak" << std::endl;
}

}  // namespace

TEST_CASE("flex channel loses 2.5 dB at 1 GHz", "[channel]") {
    const Transfer& channel = transfer();
    REQUIRE(channel.frequency.size() > 2);
    REQUIRE(channel.frequency.front() == 0.0);
    REQUIRE(channel.frequency.back() >= 20e9);

    for (double at : {0.5e9, 1e9, 2e9, 4e9}) {
        std::cout << std::fixed << std::setprecision(3) << "channel: loss at " << at / 1e9
                  << " GHz " << channel.loss_db(at) << " dB" << std::endl;
    }
    CHECK(std::abs(channel.loss_db(1e9) - 2.5) <= 0.1);

    // Write the loss curve to 20 GHz for the plot
    const fs::path folder = fs::path(RIBTX4_BUILD) / "channel";
    fs::create_directories(folder);
    std::ofstream data(folder / "loss.dat");
    data << "# frequency_ghz loss_db\n";
    for (std::size_t point = 0; point < channel.frequency.size(); ++point) {
        if (channel.frequency[point] > 20e9) {
            break;
        }
        data << std::setprecision(4) << channel.frequency[point] / 1e9 << ' '
             << -20.0 * std::log10(std::abs(channel.sdd21(point))) << '\n';
    }
    REQUIRE(data.good());
    std::cout << "channel: wrote " << (folder / "loss.dat").string() << std::endl;
}

TEST_CASE("flex channel pulse response matches the inverse FFT of S21", "[channel]") {
    const Waveform expected = pulse_response_from_s21(transfer());
    const Waveform& seen = transient();
    REQUIRE(seen.time.back() >= compare_window);

    const Comparison aligned = compare(expected, seen, 0.0);
    print("transient against FFT", aligned);
    CHECK(aligned.peak_agrees());
    CHECK(aligned.peak_time_agrees());
    CHECK(aligned.shape_agrees());

    // The same criteria must reject a reference one UI late
    const Comparison late = compare(expected, seen, unit_interval);
    print("transient against FFT one UI late", late);
    CHECK_FALSE(late.agrees());
    CHECK_FALSE(late.peak_time_agrees());
    CHECK_FALSE(late.shape_agrees());
}
