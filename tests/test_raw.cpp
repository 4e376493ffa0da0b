// Raw-file reader tests
#include "measure/measure.hpp"
#include "measure/waveform.hpp"
#include "support/scratch.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <complex>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <iterator>
#include <stdexcept>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace ribtx4;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double resistance = 1e3;
constexpr double capacitance = 1e-9;
constexpr double tau = resistance * capacitance;

// Run the RC deck in ngspice and return the raw file
fs::path run_deck(const testing::ScratchFolder& scratch, bool ascii) {
    const fs::path deck = fs::path(RIBTX4_ROOT) / "tests" / "cases" / "raw_rc.sp";
    const fs::path raw = scratch.path() / (ascii ? "rc_ascii.raw" : "rc_binary.raw");
    std::cout << "raw: running ngspice, " << (ascii ? "ASCII" : "binary") << " output" << std::endl;
    const int status = testing::run_ngspice(scratch, deck, raw, "ngspice.log",
                                            ascii ? "SPICE_ASCIIRAWFILE=1" : "SPICE_ASCIIRAWFILE=0");
    REQUIRE(status == 0);
    REQUIRE(fs::exists(raw));
    return raw;
}

std::string read_bytes(const fs::path& path) {
    std::ifstream file(path, std::ios::binary);
    return std::string((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
}

fs::path write_bytes(const fs::path& path, const std::string& bytes) {
    std::ofstream(path, std::ios::binary) << bytes;
    return path;
}

const RawPlot& find_plot(const std::vector<RawPlot>& plots, const std::string& name) {
    for (const auto& plot : plots) {
        if (plot.plot_name == name) {
            return plot;
        }
    }
    FAIL("no plot named " << name);
    throw std::logic_error("unreachable");
}

// Check the RC step and the AC corner against their known values
void check_rc(const std::vector<RawPlot>& plots) {
    REQUIRE(plots.size() == 2);

    const auto& transient = find_plot(plots, "Transient Analysis");
    REQUIRE_FALSE(transient.is_complex);
    REQUIRE(transient.names == std::vector<std::string>{"time", "v(in)", "v(out)", "i(vin)"});
    const auto& time = transient.vector("time");
    const auto& out = transient.vector("v(out)");
    REQUIRE(time.size() == out.size());
    REQUIRE(time.size() > 1000);
    CHECK(time.front() == 0.0);
    CHECK(time.back() == Catch::Approx(10e-6).epsilon(1e-9));
    CHECK(sample_at(time, out, tau) == Catch::Approx(1 - std::exp(-1.0)).epsilon(2e-3));
    CHECK(sample_at(time, out, 3 * tau) == Catch::Approx(1 - std::exp(-3.0)).epsilon(2e-3));

    std::size_t crossing = 0;
    while (out[crossing] < 1 - std::exp(-1.0)) {
        ++crossing;
    }
    const double fraction = (1 - std::exp(-1.0) - out[crossing - 1]) / (out[crossing] - out[crossing - 1]);
    const double crossing_time = time[crossing - 1] + fraction * (time[crossing] - time[crossing - 1]);
    std::cout << "raw: 63.2 % crossing at " << crossing_time * 1e6 << " us" << std::endl;
    CHECK(crossing_time == Catch::Approx(tau).epsilon(2e-3));

    const auto& ac = find_plot(plots, "AC Analysis");
    REQUIRE(ac.is_complex);
    const auto& frequency = ac.complex_vector("frequency");
    const auto& response = ac.complex_vector("v(out)");
    REQUIRE(frequency.size() == 81);
    CHECK(frequency.front().real() == Catch::Approx(1e3));
    CHECK(frequency.back().real() == Catch::Approx(10e6));

    std::size_t corner = 0;
    while (std::abs(response[corner]) > 1 / std::sqrt(2.0)) {
        ++corner;
    }
    const double db_before = 20 * std::log10(std::abs(response[corner - 1]));
    const double db_after = 20 * std::log10(std::abs(response[corner]));
    const double log_before = std::log10(frequency[corner - 1].real());
    const double log_after = std::log10(frequency[corner].real());
    const double target = -10 * std::log10(2.0);
    const double corner_frequency =
        std::pow(10.0, log_before + (target - db_before) / (db_after - db_before) * (log_after - log_before));
    std::cout << "raw: -3 dB at " << corner_frequency / 1e3 << " kHz" << std::endl;
    CHECK(corner_frequency == Catch::Approx(1 / (2 * pi * tau)).epsilon(5e-3));

    const auto phase = std::arg(response[corner]) * 180 / pi;
    CHECK(phase < -40);
    CHECK(phase > -50);
}

void require_throw(const fs::path& path, const std::string& label) {
    std::cout << "raw: " << label << " must throw" << std::endl;
    INFO(label);
    CHECK_THROWS_AS(read_raw(path.string()), std::runtime_error);
}

std::string replace_first(std::string text, const std::string& from, const std::string& to) {
    const auto at = text.find(from);
    REQUIRE(at != std::string::npos);
    text.replace(at, from.size(), to);
    return text;
}

}  // namespace

TEST_CASE("measure raw: binary raw file of an RC step and AC sweep", "[raw]") {
    testing::ScratchFolder scratch("ribtx4_raw");
    const auto plots = read_raw(run_deck(scratch, false).string());
    check_rc(plots);
}

TEST_CASE("measure raw: ASCII raw file matches the binary one", "[raw]") {
    testing::ScratchFolder scratch("ribtx4_raw");
    const auto binary = read_raw(run_deck(scratch, false).string());
    const auto ascii = read_raw(run_deck(scratch, true).string());
    REQUIRE(read_bytes(scratch.path() / "rc_ascii.raw").find("Values:") != std::string::npos);
    check_rc(ascii);

    REQUIRE(ascii.size() == binary.size());
    for (std::size_t p = 0; p < ascii.size(); ++p) {
        REQUIRE(ascii[p].names == binary[p].names);
        for (std::size_t v = 0; v < ascii[p].names.size(); ++v) {
            if (ascii[p].is_complex) {
                const auto& a = ascii[p].complex[v];
                const auto& b = binary[p].complex[v];
                REQUIRE(a.size() == b.size());
                for (std::size_t i = 0; i < a.size(); ++i) {
                    CHECK(std::abs(a[i] - b[i]) <= 1e-12 * (std::abs(b[i]) + 1e-300) + 1e-300);
                }
            } else {
                const auto& a = ascii[p].real[v];
                const auto& b = binary[p].real[v];
                REQUIRE(a.size() == b.size());
                for (std::size_t i = 0; i < a.size(); ++i) {
                    CHECK(std::abs(a[i] - b[i]) <= 1e-12 * std::abs(b[i]));
                }
            }
        }
    }
}

TEST_CASE("measure raw: supply energy from an RC charge", "[raw]") {
    testing::ScratchFolder scratch("ribtx4_raw");
    const auto plots = read_raw(run_deck(scratch, false).string());
    const auto& transient = find_plot(plots, "Transient Analysis");
    const auto& time = transient.vector("time");
    const auto& source_current = transient.vector("i(vin)");

    // Negate i(vin), which ngspice counts into the source's + terminal
    std::vector<double> drawn(source_current.size());
    for (std::size_t i = 0; i < drawn.size(); ++i) {
        drawn[i] = -source_current[i];
    }

    // Expect C * V^2 * (1 - exp(-10)) from the 1 V supply, shared by 1000 bits
    const double expected = capacitance * 1.0 * (1 - std::exp(-10.0)) * 1e12 / 1000;
    const double energy = energy_pj_per_bit(time, drawn, 1.0, 0.0, time.back(), 1000);
    std::cout << "raw: RC charge energy " << energy << " pJ/bit" << std::endl;
    CHECK(energy == Catch::Approx(expected).epsilon(2e-3));
    CHECK(energy_pj_per_bit(time, source_current, 1.0, 0.0, time.back(), 1000) ==
          Catch::Approx(-expected).epsilon(2e-3));

    // Check the settling to 1 % against tau * ln(100)
    const auto& out = transient.vector("v(out)");
    CHECK(settling_time(time, out, 0.0, 1.0, 0.01) == Catch::Approx(tau * std::log(100.0)).epsilon(2e-3));
}

TEST_CASE("measure raw: truncated and garbled raw files throw", "[raw]") {
    testing::ScratchFolder scratch("ribtx4_raw");
    const auto binary_path = run_deck(scratch, false);
    const auto ascii_path = run_deck(scratch, true);
    const std::string binary = read_bytes(binary_path);
    const std::string ascii = read_bytes(ascii_path);
    const auto& folder = scratch.path();

    require_throw(folder / "absent.raw", "a missing file");
    require_throw(write_bytes(folder / "empty.raw", ""), "an empty file");

    // Cut the files short at several points
    require_throw(write_bytes(folder / "cut_end.raw", binary.substr(0, binary.size() - 1)),
                  "binary file one byte short");
    require_throw(write_bytes(folder / "cut_half.raw", binary.substr(0, binary.size() / 2)),
                  "binary file cut in half");
    require_throw(write_bytes(folder / "cut_first.raw", binary.substr(0, binary.find("Binary:") + 200)),
                  "binary file cut in the first plot's data");
    require_throw(write_bytes(folder / "cut_header.raw", binary.substr(0, binary.find("Variables:") + 20)),
                  "binary file cut in the variable list");
    require_throw(write_bytes(folder / "cut_ascii.raw", ascii.substr(0, ascii.size() * 3 / 4)),
                  "ASCII file cut at three quarters");
    require_throw(write_bytes(folder / "cut_ascii_number.raw", ascii.substr(0, ascii.size() - 12)),
                  "ASCII file cut inside the last point");

    // Garble one header field at a time
    require_throw(write_bytes(folder / "bad_count.raw", replace_first(binary, "No. Variables: 4", "No. Variables: x")),
                  "a variable count that is not a number");
    require_throw(write_bytes(folder / "bad_flags.raw", replace_first(binary, "Flags: complex", "Flags: compound")),
                  "an unknown flag");
    require_throw(write_bytes(folder / "bad_key.raw", replace_first(binary, "Binary:", "Bimary:")),
                  "a misspelt data keyword");
    require_throw(write_bytes(folder / "bad_points.raw", replace_first(binary, "No. Points: 81", "No. Points: 82")),
                  "a point count one too high");
    require_throw(write_bytes(folder / "bad_points_low.raw", replace_first(binary, "No. Points: 81", "No. Points: 80")),
                  "a point count one too low");
    require_throw(write_bytes(folder / "bad_index.raw", replace_first(binary, "\t2\tv(out)", "\t5\tv(out)")),
                  "a variable line out of sequence");
    require_throw(write_bytes(folder / "bad_start.raw", "Tilte" + binary.substr(5)), "a misspelt first key");
    require_throw(write_bytes(folder / "bad_ascii.raw", replace_first(ascii, "\n1\t", "\n7\t")),
                  "an ASCII point index out of sequence");
    require_throw(write_bytes(folder / "bad_ascii_value.raw", replace_first(ascii, "e+00\n", "e+0x\n")),
                  "a garbled ASCII number");
}

TEST_CASE("measure raw: plot lookup by name and kind", "[raw]") {
    testing::ScratchFolder scratch("ribtx4_raw");
    const auto plots = read_raw(run_deck(scratch, false).string());
    const auto& transient = find_plot(plots, "Transient Analysis");
    const auto& ac = find_plot(plots, "AC Analysis");
    CHECK(transient.has("v(out)"));
    CHECK(transient.has("V(OUT)"));
    CHECK_FALSE(transient.has("v(padp)"));
    CHECK_THROWS_AS(transient.vector("v(padp)"), std::runtime_error);
    CHECK_THROWS_AS(transient.complex_vector("v(out)"), std::runtime_error);
    CHECK_THROWS_AS(ac.vector("v(out)"), std::runtime_error);
    CHECK(ac.complex_vector("i(vin)").size() == 81);
}

TEST_CASE("measure raw: sample_at interpolates and clamps", "[raw]") {
    const std::vector<double> time{0.0, 1.0, 3.0};
    const std::vector<double> value{2.0, 4.0, 0.0};
    CHECK(sample_at(time, value, 0.5) == Catch::Approx(3.0));
    CHECK(sample_at(time, value, 2.0) == Catch::Approx(2.0));
    CHECK(sample_at(time, value, -1.0) == 2.0);
    CHECK(sample_at(time, value, 9.0) == 0.0);
    CHECK_THROWS_AS(sample_at({}, {}, 0.0), std::invalid_argument);
    CHECK_THROWS_AS(sample_at(time, {1.0, 2.0}, 0.0), std::invalid_argument);
    CHECK_THROWS_AS(sample_at({0.0, 2.0, 1.0}, value, 0.5), std::invalid_argument);
    CHECK_THROWS_AS(sample_at({0.0, 1.0, 1.0}, value, 0.5), std::invalid_argument);
}
