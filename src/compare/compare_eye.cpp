// Design comparison pattern and eyes
#include "measure/measure.hpp"
#include "measure/waveform.hpp"

#include <cmath>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

namespace {

using namespace ribtx4;

constexpr double step_time_s = 10e-9;
constexpr double pattern_start_s = 25e-9;
constexpr double unit_interval_s = 0.5e-9;
constexpr double edge_s = 50e-12;
constexpr int periods = 2;
constexpr int largest_lag_symbols = 8;

// De Bruijn sequence of order 3 over the four levels
// Every run of three symbols occurs once a period, so each symbol is seen after every
// two-symbol history the channel can remember within a UI or two.
std::vector<int> de_bruijn_levels() {
    constexpr int alphabet = 4;
    constexpr int order = 3;
    std::vector<int> sequence;
    std::vector<int> word(alphabet * order, 0);
    std::function<void(int, int)> extend = [&](int position, int period) {
        if (position > order) {
            if (order % period == 0)
                sequence.insert(sequence.end(), word.begin() + 1, word.begin() + period + 1);
            return;
        }
        word[position] = word[position - period];
        extend(position + 1, period);
        for (int symbol = word[position - period] + 1; symbol < alphabet; ++symbol) {
            word[position] = symbol;
            extend(position + 1, position);
        }
    };
    extend(1, 1);
    return sequence;
}

// Bit of one bridge for each symbol of the whole stimulus
// The stimulus holds the outer positive level to the step, the outer negative level to the
// pattern, then the pattern's periods, and holds its last symbol to the end.
std::vector<int> stream_bits(const std::vector<int>& levels, bool msb) {
    std::vector<int> bits;
    const int held_positive = static_cast<int>(std::lround(step_time_s / unit_interval_s));
    const int held_negative = static_cast<int>(std::lround((pattern_start_s - step_time_s) / unit_interval_s));
    bits.insert(bits.end(), held_positive, 1);
    bits.insert(bits.end(), held_negative, 0);
    for (int period = 0; period < periods; ++period)
        for (const int level : levels)
            bits.push_back(msb ? level / 2 : level % 2);
    return bits;
}

std::string pwl_source(const std::string& name, const std::string& node, const std::vector<int>& bits, bool inverted) {
    const auto value = [&](int bit) { return (bit != 0) != inverted ? std::string("{vdd}") : std::string("0"); };
    std::ostringstream text;
    text << name << " " << node << " 0 pwl(0 " << value(bits.front());
    int points = 1;
    for (std::size_t symbol = 1; symbol < bits.size(); ++symbol) {
        if (bits[symbol] == bits[symbol - 1])
            continue;
        const double boundary = static_cast<double>(symbol) * unit_interval_s;
        for (const auto& [time, bit] : {std::pair{boundary - edge_s / 2, bits[symbol - 1]}, std::pair{boundary + edge_s / 2, bits[symbol]}}) {
            text << (points % 6 == 0 ? "\n+ " : " ") << time * 1e12 << "p " << value(bit);
            ++points;
        }
    }
    text << ")\n";
    return text.str();
}

// Write the data sources of the comparison benches
int write_pattern() {
    const auto levels = de_bruijn_levels();
    const auto msb = stream_bits(levels, true);
    const auto lsb = stream_bits(levels, false);
    std::cout << "* PAM4 comparison pattern\n\n"
              << ".subckt compare_pattern d_m db_m d_l db_l\n\n"
              << "* outer positive level, the outer negative one from " << step_time_s * 1e9 << " ns, then "
              << periods << " periods of a de Bruijn sequence of order 3 from " << pattern_start_s * 1e9 << " ns\n"
              << pwl_source("vd_m", "source_d_m", msb, false) << pwl_source("vdb_m", "source_db_m", msb, true)
              << pwl_source("vd_l", "source_d_l", lsb, false) << pwl_source("vdb_l", "source_db_l", lsb, true)
              << "\n* latch mux outputs\n"
              << "rd_m source_d_m d_m 50\nrdb_m source_db_m db_m 50\nrd_l source_d_l d_l 50\nrdb_l source_db_l db_l 50\n\n"
              << ".ends compare_pattern\n";
    return 0;
}

// Measure each stage's far-end eye over the last period
int measure(const std::string& raw_name, const std::vector<std::string>& stages) {
    const char* folder = std::getenv("SIGNOFF_DIR");
    const std::string path = folder != nullptr ? std::string(folder) + "/" + raw_name : raw_name;
    const auto plots = read_raw(path);
    if (plots.empty())
        throw std::runtime_error(path + " holds no plot");
    const RawPlot& plot = plots.back();
    const auto& time = plot.vector("time");
    const auto levels = de_bruijn_levels();
    const int period = static_cast<int>(levels.size());
    const double last_period = pattern_start_s + (periods - 1) * period * unit_interval_s;

    for (const auto& stage : stages) {
        std::cout << "measuring the far-end eye of " << stage << std::endl;
        const auto& positive = plot.vector("v(" + stage + "_far_p)");
        const auto& negative = plot.vector("v(" + stage + "_far_n)");
        std::vector<double> far(time.size());
        for (std::size_t point = 0; point < time.size(); ++point)
            far[point] = positive[point] - negative[point];

        // Latency in whole symbols that opens the smallest eye most
        EyeResult best;
        int best_lag = -1;
        for (int lag = 0; lag <= largest_lag_symbols; ++lag) {
            try {
                const EyeResult eye = measure_eye(time, far, last_period + lag * unit_interval_s, unit_interval_s, levels);
                if (best_lag < 0 || eye.height_v_min > best.height_v_min) {
                    best = eye;
                    best_lag = lag;
                }
            } catch (const std::runtime_error&) {
            }
        }
        if (best_lag < 0)
            throw std::runtime_error("no latency gave an eye for " + stage);
        if (best_lag == largest_lag_symbols)
            throw std::runtime_error("the best latency of " + stage + " is at the search's edge, " +
                                     std::to_string(largest_lag_symbols) + " symbols, so it gives no eye");
        std::cout << stage << "_eye_height_mv = " << 1e3 * best.height_v_min << "\n"
                  << stage << "_eye_width_ui = " << best.width_ui_min << "\n"
                  << stage << "_eye_latency_ui = " << best_lag + best.best_phase_ui << "\n";

        // Folded far-end waveform, two UI wide, for a plot
        const double first = last_period + best_lag * unit_interval_s;
        const double stop = first + period * unit_interval_s;
        std::ofstream folded(folder != nullptr ? std::string(folder) + "/eye_" + stage + ".dat" : "eye_" + stage + ".dat");
        folded << "# phase_ui far_end_mv\n";
        for (std::size_t point = 0; point < time.size(); ++point) {
            if (time[point] < first || time[point] > stop)
                continue;
            const double shifted = time[point] - first + (0.5 - best.best_phase_ui) * unit_interval_s;
            folded << std::fmod(shifted + 2 * unit_interval_s, 2 * unit_interval_s) / unit_interval_s << " " << 1e3 * far[point] << "\n";
        }
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        const std::string mode = argc > 1 ? argv[1] : "";
        if (mode == "pattern" && argc == 2)
            return write_pattern();
        if (mode == "measure" && argc > 3)
            return measure(argv[2], std::vector<std::string>(argv + 3, argv + argc));
        std::cerr << "usage: ribtx4_compare_eye pattern\n"
                     "       ribtx4_compare_eye measure RAW STAGE...\n";
        return 2;
    } catch (const std::exception& failure) {
        std::cerr << "ribtx4_compare_eye: " << failure.what() << "\n";
        return 1;
    }
}
