// Transistor lane run
#include "lane/lane.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>

#include "measure/measure.hpp"
#include "measure/trace.hpp"
#include "measure/waveform.hpp"

namespace ribtx4 {

namespace {

// The lane compares about 290 bits after its latency of 12 to 14 bits, which is every symbol of
// PRBS7 (254 bits) and some to spare, and no more, because each nanosecond costs about 5 CPU
// seconds.
constexpr double stop_s = 86e-9;
constexpr double analysis_start_s = 10e-9;
constexpr int max_latency_bits = 80;
constexpr double clock_start_s = 1e-9;
constexpr int phases_per_ui = 50;

// Levels sliced at the mid-points of the trained static levels
int slice(double volts, const std::array<double, 4>& levels)
{
    int level = 0;
    for (int boundary = 0; boundary < 3; ++boundary)
        if (volts > (levels[boundary] + levels[boundary + 1]) / 2)
            level = boundary + 1;
    return level;
}

std::vector<int> bits_of(const std::vector<int>& levels)
{
    std::vector<int> bits;
    bits.reserve(2 * levels.size());
    for (int level : levels) {
        const auto gray = level_to_gray(level);
        bits.push_back(gray[0]);
        bits.push_back(gray[1]);
    }
    return bits;
}

}  // namespace

void run_lane(Simulator& simulator, const Corner& corner, const Codes& codes)
{
    simulator.say("transient of " + std::to_string(static_cast<int>(std::lround(stop_s * 1e9))) + " ns at codes " +
                  std::to_string(codes.msb) + " and " + std::to_string(codes.lsb) + " (schematic)");

    // The co-simulation finds the compiled data path by a lower-case name in the run folder
    const std::filesystem::path compiled = std::filesystem::path(corner.root) / "build/rtl/tx_datapath.vvp";
    if (!std::filesystem::exists(compiled))
        throw std::runtime_error("the compiled data path " + compiled.string() + " is missing; run make rtl");
    const std::filesystem::path link = std::filesystem::path(corner.folder) / "tx_datapath.vvp";
    std::filesystem::remove(link);
    std::filesystem::create_symlink(compiled, link);

    Parameters parameters = code_parameters(codes);
    parameters.push_back({"tco", spice_number(logic_clock_to_output(corner))});
    parameters.push_back({"stop", spice_number(stop_s)});
    simulator.run_deck("lane", "lane.sp", parameters);
}

LaneFigures analyse_lane(Simulator& simulator, const Corner& corner, const std::array<double, 4>& far_levels)
{
    LaneFigures figures;
    const double bits_simulated = 2 * stop_s / unit_interval_s;
    figures.cpu_seconds_per_bit = simulator.deck_cpu_seconds("lane") / bits_simulated;

    simulator.say("reading the waveforms");
    const auto plots = read_raw(simulator.path("lane.raw"));
    if (plots.empty())
        throw std::runtime_error("the lane's raw file holds no plot");
    const RawPlot& plot = plots.back();
    const auto& time = plot.vector("time");
    const auto& far_positive = plot.vector("v(farp)");
    const auto& far_negative = plot.vector("v(farn)");
    std::vector<double> far(time.size());
    for (std::size_t point = 0; point < time.size(); ++point)
        far[point] = far_positive[point] - far_negative[point];

    // Analysis window on the clocks' UI grid, opening before the first PRBS symbol arrives
    const double ui = unit_interval_s;
    const double opening = clock_start_s + ui * std::ceil((analysis_start_s - clock_start_s) / ui);
    const int received_symbols = static_cast<int>(std::floor((time.back() - ui - opening) / ui));
    if (received_symbols <= max_latency_bits)
        throw std::runtime_error("the lane's transient ended before its analysis window");

    // Sampling phase with the fewest bit errors, as a receiver would choose it
    BitCheck best;
    best.errors = -1;
    for (int phase = 0; phase < phases_per_ui; ++phase) {
        std::vector<int> levels(received_symbols);
        for (int symbol = 0; symbol < received_symbols; ++symbol)
            levels[symbol] = slice(interpolate(time, far, opening + (symbol + (phase + 0.5) / phases_per_ui) * ui), far_levels);
        const BitCheck check = check_prbs7(bits_of(levels), 0x7f, max_latency_bits);
        if (best.errors < 0 || check.errors < best.errors) {
            best = check;
            figures.sampling_phase_ui = (phase + 0.5) / phases_per_ui;
        }
    }
    figures.bit_errors = best.errors;
    figures.bits_compared = best.compared;
    std::ostringstream checked;
    checked << best.compared << " bits checked after a latency of " << best.lag << " bits, " << best.errors
            << " in error, sampled at " << figures.sampling_phase_ui << " UI";
    simulator.say(checked.str());

    // Symbols sent, from the first whole PRBS symbol of window 0 in the analysis window on
    // The data path starts its PRBS at a word boundary, so symbol n of the sequence leaves in
    // window n mod 8, which the model's serializer delays need.
    int skipped = (best.lag + 1) / 2;
    while (((2 * skipped - best.lag) / 2) % 8 != 0)
        ++skipped;
    const double first = opening + skipped * ui;
    const int symbols = received_symbols - skipped;
    Prbs7 generator(0x7f);
    std::vector<int> sent_bits(2 * received_symbols + 2);
    for (auto& bit : sent_bits)
        bit = generator.next();
    std::vector<int> sent(symbols);
    for (int symbol = 0; symbol < symbols; ++symbol) {
        const int bit = 2 * (skipped + symbol) - best.lag;
        sent[symbol] = gray_to_level(sent_bits[bit], sent_bits[bit + 1]);
    }

    // Eye at the far end, by the known symbols
    const EyeResult eye = measure_eye(time, far, first, ui, sent);
    figures.symbols = sent;
    figures.eye_height_mv = 1e3 * eye.height_v_min;
    figures.eye_width_ui = eye.width_ui_min;

    // Near-end common mode per symbol
    const auto common = symbol_averaged_common_mode(time, plot.vector("v(padp)"), plot.vector("v(padn)"), first, ui, symbols);
    figures.vcm_min_v = *std::min_element(common.begin(), common.end());
    figures.vcm_max_v = *std::max_element(common.begin(), common.end());

    // Supply energy of serializer, predrivers and output stage through their package pins
    // ngspice's source current flows into its + terminal.
    const double stop = first + symbols * ui;
    std::vector<double> serializer(source_current(plot, "vser")), driver(source_current(plot, "vdrv"));
    for (auto& current : serializer)
        current = -current;
    for (auto& current : driver)
        current = -current;
    figures.energy_pj_per_bit = energy_pj_per_bit(time, serializer, corner.vdd, first, stop, 2.0 * symbols) +
                                energy_pj_per_bit(time, driver, corner.vdd, first, stop, 2.0 * symbols);

    // Local supply of each domain, vdd - vss at its blocks inside the package
    for (const char* domain : {"ser", "drv", "aux"}) {
        const std::string name(domain);
        const double ripple = supply_ripple(time, plot.vector("v(vdd_" + name + ")"), plot.vector("v(vss_" + name + ")"),
                                            first, stop);
        std::ostringstream said;
        said << "supply ripple of domain " << name << ": " << 1e3 * ripple << " mV";
        simulator.say(said.str());
        figures.supply_ripple_mv = std::max(figures.supply_ripple_mv, 1e3 * ripple);
    }

    // Folded far-end waveform for the eye plot, two UI wide
    std::ofstream eye_data(corner.folder + "/eye.dat");
    eye_data << "# phase_ui far_end_mv\n";
    for (std::size_t point = 0; point < time.size(); ++point) {
        if (time[point] < first || time[point] > stop)
            continue;
        const double phase = std::fmod(time[point] - first + (0.5 - figures.sampling_phase_ui) * ui + 2 * ui, 2 * ui) / ui;
        eye_data << phase << " " << 1e3 * far[point] << "\n";
    }
    return figures;
}

}  // namespace ribtx4
