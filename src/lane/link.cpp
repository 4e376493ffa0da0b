// Link bench: transmitter, channel and receiver slice
#include "lane/link.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <future>
#include <iostream>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>

#include "lane/training.hpp"
#include "measure/measure.hpp"
#include "measure/receiver.hpp"
#include "measure/trace.hpp"
#include "measure/waveform.hpp"
#include "model/analog.hpp"
#include "model/model.hpp"

namespace ribtx4 {

namespace {

// Timing of benches/link.sp
// The data path's reset is released at 8.05 ns, so its first PRBS7 word leaves from the CK250
// rising edge at 9 ns. The receiver's bench p0 crosses half way 25 ps into its first 50 ps
// edge at 1 ns, behind the transmitter's by the board skew, 0.627 UI, which is no round
// fraction of a UI.
constexpr double prbs_first_word_edge_s = 9e-9;
constexpr double receiver_p0_crossing_s = 1.025e-9;
constexpr double receiver_period_s = 2e-9;
constexpr double board_skew_s = 0.3137e-9;

// The checker locks on the centre slicers' stream four rck250 cycles after the receiver's reset
// (a cycle to load its state and two of matching bits, after a first cycle of reset data), and
// then counts 16 bits a cycle, so 254 bits take 16 cycles more. Three spare cycles cover a late
// lock, and no more are run, because each nanosecond of the link costs about 28 CPU seconds.
constexpr double rx_reset_release_s = 28e-9;
constexpr double rck250_period_s = 4e-9;
constexpr double stop_s = rx_reset_release_s + (4 + 16 + 3) * rck250_period_s;

// Symbols at the reset level ahead of the PRBS7 in the model, two words so that the model's
// windows keep their numbers
constexpr int reset_symbols = 16;

// The first two words after the reset level carry its long run, and nothing is judged on them
constexpr int settling_symbols = 16;

// Decisions reach the checker's counters within four rck250 cycles, so the margin is taken
// over every slicer instant from 16 ns before the first count to the end: all the compared
// bits and a few more.
constexpr double pipeline_allowance_s = 16e-9;

constexpr const char* kind_names[3] = {"lower", "centre", "upper"};
constexpr const char* phase_names[receiver_phase_count] = {"0", "90", "180", "270"};

std::string format(double value, int digits = 4)
{
    std::ostringstream text;
    text.precision(digits);
    text << value;
    return text.str();
}

// Value of a counter at the end of the run, its bits LSB first
long counter_at_end(const RawPlot& plot, const std::string& name, int bits, double vdd)
{
    long count = 0;
    for (int bit = 0; bit < bits; ++bit) {
        const double level = plot.vector("v(" + name + std::to_string(bit) + ")").back();
        if (std::abs(level - vdd / 2) < 0.3 * vdd)
            throw std::runtime_error("bit " + std::to_string(bit) + " of the checker's " + name + " counter ends at " +
                                     format(level) + " V, neither low nor high");
        if (level > vdd / 2)
            count += 1L << bit;
    }
    return count;
}

// Links the compiled forms of a data path that exist into the run folder, where its
// co-simulation finds them by a lower-case name. Two Icarus co-simulations in one ngspice run
// crash it, so the receiver's may be a Verilator library (.so) instead.
void link_compiled(const Corner& corner, const std::vector<std::string>& names)
{
    int found = 0;
    for (const auto& name : names) {
        const std::filesystem::path compiled = std::filesystem::path(corner.root) / "build/rtl" / name;
        if (!std::filesystem::exists(compiled))
            continue;
        const std::filesystem::path link = std::filesystem::path(corner.folder) / name;
        std::filesystem::remove(link);
        std::filesystem::create_symlink(compiled, link);
        ++found;
    }
    if (found == 0)
        throw std::runtime_error("no compiled data path " + names.front() + " is in build/rtl; run make rtl");
}

// One slicer instant of the transistor run
struct Instant {
    int phase = 0;
    double clock_s = 0;     // ck's rising 50 % crossing at the slicers
    double sampling_s = 0;  // the clock crossing plus the slicer's aperture delay
    double at_clock_v = 0;
    double at_sampling_v = 0;
    int level = 0;  // level sent
};

}  // namespace

// Code whose threshold lies nearest the target, among the codes searched
static int nearest_searched_code(const std::vector<double>& table, double target)
{
    int best = -1;
    for (std::size_t code = 0; code < table.size(); ++code)
        if (std::isfinite(table[code]) && (best < 0 || std::abs(table[code] - target) < std::abs(table[best] - target)))
            best = static_cast<int>(code);
    if (best < 0)
        throw std::runtime_error("rx_slicer: no threshold was found for a kind of slicer");
    return best;
}

ReceiverTables characterise_receiver(Simulator& simulator)
{
    ReceiverTables tables;
    // Searched ranges of the thresholds, far-end differential in mV
    // The slicers' eye middles lie near 0 and +-134 mV at tt and move with rx_term by -9 to
    // +13 % over the corners, so the deck searches the codes whose thresholds lie in these
    // ranges and the anchors, not all 64 codes of each kind, which took half an hour.
    const Parameters slicer_parameters{{"table_only", "1"},           {"link_targets", "1"},
                                       {"target_lower_low_mv", "-165"}, {"target_lower_high_mv", "-105"},
                                       {"target_centre_low_mv", "-20"}, {"target_centre_high_mv", "20"},
                                       {"target_upper_low_mv", "105"},  {"target_upper_high_mv", "165"}};
    auto slicer_run = std::async(std::launch::async, [&] {
        return Simulator::values(simulator.run_deck("rx_slicer", "rx_slicer.sp", slicer_parameters));
    });
    const auto phase = Simulator::values(simulator.run_deck("rx_phase", "rx_phase.sp", {}));
    const auto slicer = slicer_run.get();

    // Thresholds by kind and trim code, not a number where the deck searched no code
    for (int kind = 0; kind < 3; ++kind) {
        tables.threshold_v[kind].assign(receiver_code_count, std::numeric_limits<double>::quiet_NaN());
        for (int code = 0; code < receiver_code_count; ++code) {
            const std::string name =
                std::string("threshold_") + kind_names[kind] + "_code" + std::to_string(code) + "_mv";
            if (slicer.count(name))
                tables.threshold_v[kind][code] = 1e-3 * slicer.at(name);
        }
        for (const int anchor : {0, 32, 63})
            if (!std::isfinite(tables.threshold_v[kind][anchor]))
                throw std::runtime_error(std::string("rx_slicer: no threshold of the ") + kind_names[kind] +
                                         " slicer at code " + std::to_string(anchor));
    }
    tables.sampling_instant_s = 1e-12 * Simulator::value(slicer, "sampling_instant_ps");

    // Delay by phase code, which must rise over the codes
    tables.delay_s.resize(receiver_code_count);
    for (int code = 0; code < receiver_code_count; ++code)
        tables.delay_s[code] = 1e-12 * Simulator::value(phase, "delay_code" + std::to_string(code) + "_ps");
    if (!(tables.delay_s.back() > tables.delay_s.front()))
        throw std::runtime_error("rx_phase: the delay at code 63 is not above that at code 0");
    simulator.say("receiver: thresholds at trim codes 0, 32 and 63 of the lower slicers " +
                  format(1e3 * tables.threshold_v[0][0]) + ", " + format(1e3 * tables.threshold_v[0][32]) + ", " +
                  format(1e3 * tables.threshold_v[0][63]) + " mV, centre " + format(1e3 * tables.threshold_v[1][0]) +
                  ", " + format(1e3 * tables.threshold_v[1][32]) + ", " + format(1e3 * tables.threshold_v[1][63]) +
                  " mV, upper " + format(1e3 * tables.threshold_v[2][0]) + ", " +
                  format(1e3 * tables.threshold_v[2][32]) + ", " + format(1e3 * tables.threshold_v[2][63]) + " mV");
    simulator.say("receiver: sampling instant " + format(1e12 * tables.sampling_instant_s) +
                  " ps after bench p0 at phase code 0, phase delay " + format(1e12 * tables.delay_s.front()) +
                  " to " + format(1e12 * tables.delay_s.back()) + " ps over the codes");
    return tables;
}

FarEnd model_far_end(const model::BlockFigures& figures, const Codes& codes, double launch_s, int symbols)
{
    FarEnd far_end;
    far_end.levels = prbs7_symbols(symbols);
    std::vector<int> sent(reset_symbols, 0);
    sent.insert(sent.end(), far_end.levels.begin(), far_end.levels.end());
    const model::Waveform wave = model::far_waveform(figures, codes.msb, codes.lsb, sent);

    // Model time to deck time
    // The model launches its symbol n at n UI plus its window's delay. Its first PRBS7 symbol is
    // window 0 of the word after the edge at 9 ns, which leaves as lane_windows' word after its
    // edge does, a whole number of CK250 periods earlier.
    const double shift =
        launch_s - (lane_windows_word_edge_s - prbs_first_word_edge_s) - reset_symbols * unit_interval_s;
    far_end.time_s = wave.time_s;
    for (auto& t : far_end.time_s)
        t += shift;
    far_end.value_v = wave.value_v;
    far_end.first_symbol_s = shift + reset_symbols * unit_interval_s + model::far_latency_s(figures);
    return far_end;
}

ReceiverPicks pick_receiver_codes(Simulator& simulator, const ReceiverTables& tables, const FarEnd& far_end,
                                  double board_skew, double from_s, double to_s)
{
    const double ui = unit_interval_s;
    ReceiverPicks picks;

    // Eye of the symbols in the window
    const long first = static_cast<long>(std::ceil((from_s - far_end.first_symbol_s) / ui));
    const long last = static_cast<long>(std::floor((to_s - far_end.first_symbol_s) / ui)) - 1;
    if (first < 0 || last <= first || last >= static_cast<long>(far_end.levels.size()))
        throw std::runtime_error("the model's far end does not cover " + format(1e9 * from_s) + " to " +
                                 format(1e9 * to_s) + " ns");
    const std::vector<int> window(far_end.levels.begin() + first, far_end.levels.begin() + last + 1);
    const EyeSpan span = measure_eye_span(far_end.time_s, far_end.value_v, far_end.first_symbol_s + first * ui, ui,
                                          window);
    picks.eye_middle_ui = span.middle_ui();
    picks.eye_width_ui = span.width_ui();
    simulator.say("model's far end: eye " + format(span.width_ui()) + " UI wide from " + format(span.left_ui) +
                  " to " + format(span.right_ui) + " UI of its symbol windows, " + format(1e3 * span.opening_v) +
                  " mV at its best phase, over " + std::to_string(window.size()) + " symbols");

    // Phase code
    // Phase 0 samples once a period, so the instant may sit in any of the four UI of the period
    // that match the eye's middle. The one nearest the middle of the phase range is taken, with
    // the whole eye width inside the range.
    const double base = receiver_p0_crossing_s + board_skew + tables.sampling_instant_s;
    const double middle = far_end.first_symbol_s + span.middle_ui() * ui;
    const double needed = std::fmod(std::fmod(middle - base, ui) + ui, ui);
    const double range = tables.delay_s.back() - tables.delay_s.front();
    const double half_width = span.width_ui() * ui / 2;
    double chosen = std::numeric_limits<double>::quiet_NaN();
    for (int k = 0; k < receiver_phase_count; ++k) {
        const double candidate = needed + k * ui;
        if (candidate - half_width < 0 || candidate + half_width > range)
            continue;
        if (std::isnan(chosen) || std::abs(candidate - range / 2) < std::abs(chosen - range / 2))
            chosen = candidate;
    }
    if (std::isnan(chosen))
        throw std::runtime_error("the model's eye, " + format(span.width_ui()) + " UI wide, fits nowhere in the phase range of " +
                                 format(1e12 * range) + " ps, so no phase code puts the instant at its middle");
    std::vector<double> relative(tables.delay_s.size());
    for (std::size_t code = 0; code < relative.size(); ++code)
        relative[code] = tables.delay_s[code] - tables.delay_s.front();
    picks.phase_code = nearest_code(relative, chosen);
    picks.instant_s = base + relative[picks.phase_code];
    simulator.say("phase code " + std::to_string(picks.phase_code) + ": delay " +
                  format(1e12 * relative[picks.phase_code]) + " ps over code 0 for " + format(1e12 * chosen) +
                  " ps wanted, phase 0 samples at " + format(1e9 * picks.instant_s, 6) + " ns and every 2 ns after");

    // Trim code of each slicer at its own instants
    for (int phase = 0; phase < receiver_phase_count; ++phase) {
        std::vector<double> samples;
        std::vector<int> levels;
        const double start = picks.instant_s + phase * ui;
        for (long m = static_cast<long>(std::ceil((from_s - start) / receiver_period_s));; ++m) {
            const double t = start + m * receiver_period_s;
            if (t > to_s)
                break;
            const long symbol = static_cast<long>(std::floor((t - far_end.first_symbol_s) / ui));
            samples.push_back(interpolate(far_end.time_s, far_end.value_v, t));
            levels.push_back(far_end.levels.at(symbol));
        }
        for (int kind = 0; kind < 3; ++kind) {
            const int slicer = 3 * phase + kind;
            const std::string name = "slicer " + std::to_string(slicer) + " (phase " + phase_names[phase] + ", " +
                                     kind_names[kind] + ")";
            const SlicerGap gap = slicer_gap(samples, levels, kind);
            if (!(gap.gap_v() > 0))
                throw std::runtime_error(name + ": its eye is closed at its instant in the model, " +
                                         format(1e3 * gap.lower_max_v) + " mV below against " +
                                         format(1e3 * gap.upper_min_v) + " mV above");
            const int code = nearest_searched_code(tables.threshold_v[kind], gap.middle_v());
            picks.trim[slicer] = code;
            picks.threshold_v[slicer] = tables.threshold_v[kind][code];
            picks.target_v[slicer] = gap.middle_v();
            picks.gap_v[slicer] = gap.gap_v();
            simulator.say(name + ": eye " + format(1e3 * gap.lower_max_v) + " to " + format(1e3 * gap.upper_min_v) +
                          " mV over " + std::to_string(samples.size()) + " symbols, middle " +
                          format(1e3 * gap.middle_v()) + " mV, trim code " + std::to_string(code) + " at " +
                          format(1e3 * picks.threshold_v[slicer]) + " mV");
            if (code == 0 || code == receiver_code_count - 1)
                throw std::runtime_error(name + ": the middle of its eye, " + format(1e3 * gap.middle_v()) +
                                         " mV, needs trim code " + std::to_string(code) +
                                         ", a rail, so it may lie beyond the trim's reach");
            if (!std::isfinite(tables.threshold_v[kind][code - 1]) || !std::isfinite(tables.threshold_v[kind][code + 1]))
                throw std::runtime_error(name + ": the middle of its eye, " + format(1e3 * gap.middle_v()) +
                                         " mV, lies at the edge of the codes that rx_slicer searched, so the "
                                         "nearest code is not known");
        }
    }
    return picks;
}

LinkFigures analyse_link(Simulator& simulator, const Corner& corner, const ReceiverTables& tables,
                         const ReceiverPicks& picks, const FarEnd& far_end, double from, double stop)
{
    const double ui = unit_interval_s;
    const double vdd = corner.vdd;
    LinkFigures figures;

    simulator.say("reading the waveforms");
    const auto plots = read_raw(simulator.path("link.raw"));
    if (plots.empty())
        throw std::runtime_error("the link's raw file holds no plot");
    const RawPlot& plot = plots.back();
    const auto& time = plot.vector("time");
    if (time.back() < stop - 1e-12)
        throw std::runtime_error("the link's transient ends at " + format(1e9 * time.back()) + " ns, before its stop");
    std::vector<double> far(time.size());
    {
        const auto& positive = plot.vector("v(farp)");
        const auto& negative = plot.vector("v(farn)");
        for (std::size_t point = 0; point < time.size(); ++point)
            far[point] = positive[point] - negative[point];
    }

    // Checker's counters at the end
    const double locked = plot.vector("v(locked)").back();
    if (!(locked > 0.8 * vdd))
        throw std::runtime_error("the receiver's checker is not locked at the end (locked at " + format(locked) +
                                 " V), so rx_bit_errors and rx_bits_compared have no value");
    const long bit_errors = counter_at_end(plot, "errors", 12, vdd);
    const long bits_compared = counter_at_end(plot, "compared", 12, vdd);
    figures.bit_errors = bit_errors;
    figures.bits_compared = bits_compared;
    if (bits_compared == 0)
        throw std::runtime_error("the receiver's checker compared no bit");
    double first_count = time.back();
    for (int bit = 0; bit < 12; ++bit) {
        const auto& counter = plot.vector("v(compared" + std::to_string(bit) + ")");
        for (std::size_t point = 0; point < time.size(); ++point)
            if (counter[point] > vdd / 2) {
                first_count = std::min(first_count, time[point]);
                break;
            }
    }
    simulator.say("checker: " + std::to_string(bits_compared) + " bits compared from " + format(1e9 * first_count) +
                  " ns, " + std::to_string(bit_errors) + " in error");

    // Slicer instants over the compared bits
    const double aperture = tables.sampling_instant_s - tables.delay_s.front();
    const double window_from = std::max(from, first_count - pipeline_allowance_s);
    const double window_to = time.back() - aperture - 10e-12;
    std::vector<Instant> instants;
    for (int phase = 0; phase < receiver_phase_count; ++phase) {
        const std::string name = std::string("v(xrx.ck") + phase_names[phase] + ")";
        const auto edges = crossings(time, plot.vector(name), vdd / 2, time.front(), time.back());
        int counted = 0;
        for (const auto& edge : edges) {
            if (!edge.rising || edge.time + aperture < window_from || edge.time + aperture > window_to)
                continue;
            Instant instant;
            instant.phase = phase;
            instant.clock_s = edge.time;
            instant.sampling_s = edge.time + aperture;
            instant.at_clock_v = interpolate(time, far, instant.clock_s);
            instant.at_sampling_v = interpolate(time, far, instant.sampling_s);
            instants.push_back(instant);
            ++counted;
        }
        const int expected = static_cast<int>((window_to - window_from) / receiver_period_s) - 1;
        if (counted < expected)
            throw std::runtime_error("ck" + std::string(phase_names[phase]) + " crosses half of vdd rising only " +
                                     std::to_string(counted) + " times in the compared window, where " +
                                     std::to_string(expected) + " were due");
    }
    std::sort(instants.begin(), instants.end(),
              [](const Instant& a, const Instant& b) { return a.sampling_s < b.sampling_s; });
    for (std::size_t i = 1; i < instants.size(); ++i)
        if (std::abs(instants[i].sampling_s - instants[i - 1].sampling_s - ui) > 0.25 * ui)
            throw std::runtime_error("slicer instants at " + format(1e9 * instants[i - 1].sampling_s, 6) + " and " +
                                     format(1e9 * instants[i].sampling_s, 6) + " ns are not one UI apart");

    // Symbols at the instants
    // The run's own slicing at the picked thresholds is aligned with PRBS7, and the model's
    // timing must put the same symbols there.
    const std::vector<int> period = prbs7_symbols(127);
    std::vector<int> decided(instants.size());
    for (std::size_t i = 0; i < instants.size(); ++i)
        for (int kind = 0; kind < 3; ++kind)
            decided[i] += instants[i].at_sampling_v > picks.threshold_v[3 * instants[i].phase + kind];
    int offset = 0;
    long fewest = -1;
    for (int candidate = 0; candidate < 127; ++candidate) {
        long wrong = 0;
        for (std::size_t i = 0; i < instants.size(); ++i)
            wrong += decided[i] != period[(i + candidate) % 127];
        if (fewest < 0 || wrong < fewest) {
            fewest = wrong;
            offset = candidate;
        }
    }
    const long model_symbol =
        static_cast<long>(std::floor((instants.front().sampling_s - far_end.first_symbol_s) / ui));
    simulator.say("the first instant in the window, at " + format(1e9 * instants.front().sampling_s, 6) +
                  " ns, is PRBS7 symbol " + std::to_string(offset) + " (mod 127) by the run's own slicing, with " +
                  std::to_string(fewest) + " of " + std::to_string(instants.size()) +
                  " symbols sliced wrong there, and symbol " + std::to_string(((model_symbol % 127) + 127) % 127) +
                  " by the model's timing");
    for (std::size_t i = 0; i < instants.size(); ++i)
        instants[i].level = period[(i + offset) % 127];

    // Margins of each slicer at its clock's crossing and at its sampling instant
    double margin = std::numeric_limits<double>::infinity();
    double margin_sampling = std::numeric_limits<double>::infinity();
    for (int slicer = 0; slicer < slicer_count; ++slicer) {
        const int phase = slicer / 3;
        const int kind = slicer % 3;
        std::vector<double> at_clock, at_sampling;
        std::vector<int> sent;
        for (const auto& instant : instants)
            if (instant.phase == phase) {
                at_clock.push_back(instant.at_clock_v);
                at_sampling.push_back(instant.at_sampling_v);
                sent.push_back(instant.level);
            }
        const double slicer_margin_clock = slicer_margin(at_clock, sent, kind, picks.threshold_v[slicer]);
        const double slicer_margin_sampling = slicer_margin(at_sampling, sent, kind, picks.threshold_v[slicer]);
        simulator.say("slicer " + std::to_string(slicer) + ": margin " + format(1e3 * slicer_margin_clock) +
                      " mV at its clock's crossing, " + format(1e3 * slicer_margin_sampling) +
                      " mV at its sampling instant, over " + std::to_string(sent.size()) + " symbols");
        margin = std::min(margin, slicer_margin_clock);
        margin_sampling = std::min(margin_sampling, slicer_margin_sampling);
    }
    figures.margin_mv = 1e3 * margin;
    figures.margin_sampling_mv = 1e3 * margin_sampling;

    // Eye at the receiver's pads, and its middle against the pick
    const long first_symbol =
        static_cast<long>(std::ceil((window_from - far_end.first_symbol_s) / ui));
    const long last_symbol = static_cast<long>(std::floor((window_to - far_end.first_symbol_s) / ui)) - 1;
    if (last_symbol <= first_symbol)
        throw std::runtime_error("the compared window holds no whole symbol");
    const std::vector<int> window(far_end.levels.begin() + first_symbol, far_end.levels.begin() + last_symbol + 1);
    const double window_start = far_end.first_symbol_s + first_symbol * ui;
    const EyeResult eye = measure_eye(time, far, window_start, ui, window);
    const EyeSpan span = measure_eye_span(time, far, window_start, ui, window);
    const EyeResult model_eye = measure_eye(far_end.time_s, far_end.value_v, window_start, ui, window);
    figures.eye_height_mv = 1e3 * eye.height_v_min;
    figures.eye_width_ui = eye.width_ui_min;
    figures.eye_middle_ui = span.middle_ui();
    figures.model_eye_height_mv = 1e3 * model_eye.height_v_min;
    figures.model_eye_width_ui = model_eye.width_ui_min;

    // Instants as phases of the model's symbol windows
    const auto phase_of = [&](double t) {
        const double phase = (t - far_end.first_symbol_s) / ui;
        return phase - std::floor(phase);
    };
    double clock_phase = 0;
    int clock_count = 0;
    for (const auto& instant : instants)
        if (instant.phase == 0) {
            double phase = phase_of(instant.sampling_s);
            if (phase - phase_of(picks.instant_s) > 0.5)
                phase -= 1;
            if (phase - phase_of(picks.instant_s) < -0.5)
                phase += 1;
            clock_phase += phase;
            ++clock_count;
        }
    clock_phase /= clock_count;
    figures.instant_clock_ui = clock_phase;
    figures.instant_picked_ui = phase_of(picks.instant_s);
    simulator.say("eye middle at " + format(picks.eye_middle_ui) + " UI of the model's symbol windows by the model, " +
                  format(span.middle_ui()) + " UI by the transistor link's far end; phase 0 samples at " +
                  format(phase_of(picks.instant_s)) + " UI by the picked code's tables and at " + format(clock_phase) +
                  " UI by its clock's crossings plus the aperture");

    // Energy over the compared window
    const double bits = 2 * (time.back() - first_count) / ui;
    const auto energy = [&](const char* source) {
        std::vector<double> current(source_current(plot, source));
        for (auto& value : current)
            value = -value;
        return energy_pj_per_bit(time, current, vdd, first_count, time.back(), bits);
    };
    figures.receiver_energy_pj_per_bit = energy("vrx");
    figures.energy_pj_per_bit = energy("vser") + energy("vdrv") + figures.receiver_energy_pj_per_bit;

    // Folded far end for the eye plot, with each slicer's threshold at its code
    {
        std::ofstream plot_data(corner.folder + "/rx_eye.dat");
        plot_data << "# phase_ui far_end_mv, the sampling instant of phase 0 at 0.5 and 1.5 UI\n";
        for (std::size_t point = 0; point < time.size(); ++point) {
            if (time[point] < window_start || time[point] > window_to)
                continue;
            const double phase =
                std::fmod(time[point] - picks.instant_s + 0.5 * ui + 1000 * ui, 2 * ui) / ui;
            plot_data << phase << " " << 1e3 * far[point] << "\n";
        }
        plot_data << "\n\n# slicer threshold_mv\n";
        for (int slicer = 0; slicer < slicer_count; ++slicer)
            plot_data << "0 " << 1e3 * picks.threshold_v[slicer] << "\n2 " << 1e3 * picks.threshold_v[slicer]
                      << "\n\n";
        if (!plot_data)
            throw std::runtime_error("cannot write rx_eye.dat");
    }
    return figures;
}

int run_link_bench(Simulator& simulator, const Corner& corner)
{
    const double ui = unit_interval_s;

    // Steps 1 and 2: the transmitter with rx_term in place, and the receiver's blocks beside it
    // The receiver's decks queue behind the transmitter's first four, which lead to the training
    // The direct-current decks take rx_term alone, which is all of the receiver that carries
    // direct current, because the slicers' latches slow every gmin-stepped point some seventy
    // times over with the same result.
    simulator.set_includes({{"far_end.spice", "rx_far_end.spice"},
                            {"static_levels.sp:far_end.spice", "rx_far_end_dc.spice"},
                            {"train_levels.sp:far_end.spice", "rx_far_end_dc.spice"}});
    auto receiver_run = std::async(std::launch::async, [&] {
        simulator.wait_for_started(4);
        return characterise_receiver(simulator);
    });

    // A failed training must not leave the receiver's thread waiting for decks that never start
    TrainedTransmitter transmitter;
    try {
        transmitter = train_transmitter(simulator, corner, "link");
    } catch (...) {
        simulator.release_waiting();
        throw;
    }
    model::BlockFigures& figures = transmitter.figures;
    const Codes codes = transmitter.codes;

    // Step 3: the link's own level steps and serializer windows at the trained codes
    const double tco = logic_clock_to_output(corner);
    auto eye_run = std::async(std::launch::async, [&] {
        const double launch = eye_steps(simulator, codes, tco, figures, true);
        model::write_figures(figures, transmitter.figures_path);
        simulator.say("block figures with the eye part written to " + transmitter.figures_path);
        return launch;
    });
    const StaticLevels levels = static_levels(simulator, codes, "static_levels_trained");
    const double launch = eye_run.get();
    const ReceiverTables tables = receiver_run.get();
    {
        std::ostringstream line;
        line << "far-end levels at the trained codes with rx_term (mV)";
        for (const double level : levels.far_v)
            line << " " << 1e3 * level;
        simulator.say(line.str());
    }
    std::cout << "# " << corner.source << "\n"
              << "far_swing_rx_term_mvppd = " << 1e3 * (levels.far_v[3] - levels.far_v[0]) << "\n"
              << "near_swing_rx_term_mvppd = " << 1e3 * (levels.near_v[3] - levels.near_v[0]) << "\n"
              << "rlm_rx_term = " << level_mismatch_ratio(levels.far_v) << "\n";

    // Picks on the model's far end
    const int symbols = static_cast<int>(std::ceil(stop_s / ui));
    const FarEnd far_end = model_far_end(figures, codes, launch, symbols);
    const double from = far_end.first_symbol_s + settling_symbols * ui;
    const double to = stop_s - ui;
    const ReceiverPicks picks = pick_receiver_codes(simulator, tables, far_end, board_skew_s, from, to);
    std::cout << "# model\n"
              << "rx_phase_code = " << picks.phase_code << "\n";
    for (int slicer = 0; slicer < slicer_count; ++slicer)
        std::cout << "rx_trim" << slicer << " = " << picks.trim[slicer] << "\n";

    // Step 4: the transistor link
    link_compiled(corner, {"tx_datapath.vvp"});
    link_compiled(corner, {"rx_datapath.vvp", "rx_datapath.so"});
    Parameters parameters = code_parameters(codes);
    parameters.push_back({"tco", spice_number(tco)});
    parameters.push_back({"stop", spice_number(stop_s)});
    parameters.push_back({"phase_code", std::to_string(picks.phase_code)});
    for (int slicer = 0; slicer < slicer_count; ++slicer)
        parameters.push_back({"trim" + std::to_string(slicer), std::to_string(picks.trim[slicer])});
    parameters.push_back({"board_skew", spice_number(board_skew_s)});
    parameters.push_back({"rx_reset_release", spice_number(rx_reset_release_s)});
    simulator.say("transient of " + format(1e9 * stop_s) + " ns at codes " + std::to_string(codes.msb) + " and " +
                  std::to_string(codes.lsb) + ", phase code " + std::to_string(picks.phase_code));
    simulator.run_deck("link", "link.sp", parameters);

    const LinkFigures link = analyse_link(simulator, corner, tables, picks, far_end, from, stop_s);

    // Figures
    const double bits_simulated = 2 * stop_s / ui;
    std::cout << "# " << corner.source << "\n"
              << "rx_bit_errors = " << link.bit_errors << "\n"
              << "rx_bits_compared = " << link.bits_compared << "\n"
              << "rx_margin_mv = " << link.margin_mv << "\n"
              << "rx_margin_sampling_mv = " << link.margin_sampling_mv << "\n"
              << "rx_energy_pj_per_bit = " << link.receiver_energy_pj_per_bit << "\n"
              << "energy_pj_per_bit = " << link.energy_pj_per_bit << "\n"
              << "rx_eye_height_mv = " << link.eye_height_mv << "\n"
              << "rx_eye_width_ui = " << link.eye_width_ui << "\n"
              << "rx_eye_middle_ui = " << link.eye_middle_ui << "\n"
              << "rx_instant_clock_ui = " << link.instant_clock_ui << "\n"
              << "link_cpu_seconds_per_bit = " << simulator.deck_cpu_seconds("link") / bits_simulated << "\n"
              << "link_simulations = " << simulator.runs() << "\n"
              << "link_cpu_seconds = " << simulator.cpu_seconds() << "\n"
              << "# model\n"
              << "rx_eye_middle_model_ui = " << picks.eye_middle_ui << "\n"
              << "rx_instant_picked_ui = " << link.instant_picked_ui << "\n"
              << "model_rx_eye_height_mv = " << link.model_eye_height_mv << "\n"
              << "model_rx_eye_width_ui = " << link.model_eye_width_ui << "\n";
    return 0;
}

}  // namespace ribtx4
