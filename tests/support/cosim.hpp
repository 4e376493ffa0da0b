// Co-simulation test helpers
#pragma once

#include <catch2/catch_test_macros.hpp>

#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>
#include <utility>
#include <vector>

#include "measure/waveform.hpp"
#include "scratch.hpp"

namespace ribtx4::testing {

// Crossings of a threshold, linearly interpolated
inline std::vector<double> threshold_crossings(const std::vector<double>& time,
                                               const std::vector<double>& value, double threshold,
                                               bool rising) {
    std::vector<double> result;
    for (size_t i = 1; i < time.size(); ++i) {
        bool before = value[i - 1] >= threshold;
        bool after = value[i] >= threshold;
        if (before != after && after == rising) {
            double fraction = (threshold - value[i - 1]) / (value[i] - value[i - 1]);
            result.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
        }
    }
    return result;
}

// Runs a co-simulation deck of tests/cases and returns the one plot of its raw file
// The run folder holds the compiled logic from build/rtl under its own file name, which the
// deck gives, and the deck's raw file takes the deck's stem. Progress lines start with the
// tag. Missing compiled logic, a failed run, any ngspice error in the log or a raw file
// without exactly one plot fails the test.
inline RawPlot run_cosimulation(const std::filesystem::path& root, const std::string& compiled_name,
                                const std::string& deck_name, const std::string& tag) {
    const std::filesystem::path compiled = root / "build" / "rtl" / compiled_name;
    const std::filesystem::path deck = root / "tests" / "cases" / deck_name;
    INFO("compiled logic " << compiled.string());
    REQUIRE(std::filesystem::exists(compiled));

    // Run folder with the compiled logic
    const ScratchFolder scratch("ribtx4_" + tag);
    const std::filesystem::path& run = scratch.path();
    std::filesystem::create_symlink(compiled, run / compiled_name);

    std::cout << tag << ": running ngspice on " << deck.string() << " in " << run.string() << std::endl;
    const int status = run_ngspice(scratch, deck, "", "ngspice.log");
    INFO("ngspice log " << (run / "ngspice.log").string());
    REQUIRE(status == 0);

    // Any ngspice error voids the run
    std::ifstream log(run / "ngspice.log");
    std::vector<std::string> error_lines;
    for (std::string line; std::getline(log, line);)
        if (line.find("rror") != std::string::npos)
            error_lines.push_back(line);
    INFO("first error: " << (error_lines.empty() ? std::string("none") : error_lines.front()));
    REQUIRE(error_lines.empty());

    std::cout << tag << ": reading the raw file" << std::endl;
    auto plots = read_raw((run / deck.stem()).string() + ".raw");
    REQUIRE(plots.size() == 1);
    return std::move(plots.front());
}

}  // namespace ribtx4::testing
