// Lane measurements
#include "measure/measure.hpp"
#include "measure/trace.hpp"
#include "measure/waveform.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

namespace ribtx4 {

namespace {

void check_waveform(const std::vector<double>& time, const std::vector<double>& value, const char* what) {
    if (time.empty() || value.empty()) {
        throw std::invalid_argument(std::string(what) + ": empty waveform");
    }
    if (time.size() != value.size()) {
        throw std::invalid_argument(std::string(what) + ": time and value differ in length");
    }
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (!std::isfinite(time[i]) || !std::isfinite(value[i])) {
            throw std::invalid_argument(std::string(what) + ": sample " + std::to_string(i) + " is not finite");
        }
        if (i > 0 && !(time[i] > time[i - 1])) {
            throw std::invalid_argument(std::string(what) + ": time does not increase at sample " +
                                        std::to_string(i));
        }
    }
}

void check_window(const std::vector<double>& time, double start, double stop, const char* what) {
    if (!std::isfinite(start) || !std::isfinite(stop) || start < time.front() || stop > time.back()) {
        throw std::invalid_argument(std::string(what) + ": window lies outside the waveform");
    }
}

// Integrate the piecewise-linear waveform exactly between a and b
double integrate(const std::vector<double>& time, const std::vector<double>& value, double a, double b) {
    if (b <= a) {
        return 0.0;
    }
    double sum = 0.0;
    double previous_time = a;
    double previous_value = interpolate(time, value, a);
    auto index = static_cast<std::size_t>(std::upper_bound(time.begin(), time.end(), a) - time.begin());
    for (; index < time.size() && time[index] < b; ++index) {
        sum += 0.5 * (previous_value + value[index]) * (time[index] - previous_time);
        previous_time = time[index];
        previous_value = value[index];
    }
    sum += 0.5 * (previous_value + interpolate(time, value, b)) * (b - previous_time);
    return sum;
}

}  // namespace

double sample_at(const std::vector<double>& time, const std::vector<double>& value, double t) {
    check_waveform(time, value, "sample_at");
    if (!std::isfinite(t)) {
        throw std::invalid_argument("sample_at: time is not finite");
    }
    return interpolate(time, value, t);
}

EyeResult measure_eye(const std::vector<double>& time, const std::vector<double>& value,
                      double first_symbol_start, double ui, const std::vector<int>& levels,
                      int phases_per_ui) {
    check_waveform(time, value, "measure_eye");
    if (!(ui > 0) || !std::isfinite(ui)) {
        throw std::invalid_argument("measure_eye: ui must be positive");
    }
    if (phases_per_ui < 2) {
        throw std::invalid_argument("measure_eye: at least two phases a UI are needed");
    }
    if (levels.empty()) {
        throw std::invalid_argument("measure_eye: no symbols");
    }
    std::array<bool, 4> present{};
    for (const int level : levels) {
        if (level < 0 || level > 3) {
            throw std::invalid_argument("measure_eye: level index outside 0..3");
        }
        present[level] = true;
    }
    if (!std::all_of(present.begin(), present.end(), [](bool seen) { return seen; })) {
        throw std::invalid_argument("measure_eye: every level must occur at least once");
    }
    const int phases = phases_per_ui;
    const auto symbols = levels.size();
    const double last_sample =
        first_symbol_start + (static_cast<double>(symbols - 1) + (phases - 1.0) / phases) * ui;
    check_window(time, first_symbol_start, last_sample, "measure_eye");

    // Slice each eye by the known symbols at one phase
    // Symbols whose sample falls outside the waveform are left out, and a phase at which a
    // level has no sample left gives no opening (NaN).
    const auto openings_at = [&](double phase) {
        std::array<double, 4> lowest;
        std::array<double, 4> highest;
        lowest.fill(std::numeric_limits<double>::infinity());
        highest.fill(-std::numeric_limits<double>::infinity());
        for (std::size_t k = 0; k < symbols; ++k) {
            const double t = first_symbol_start + (static_cast<double>(k) + phase) * ui;
            if (t < time.front() || t > time.back()) {
                continue;
            }
            const double sample = interpolate(time, value, t);
            lowest[levels[k]] = std::min(lowest[levels[k]], sample);
            highest[levels[k]] = std::max(highest[levels[k]], sample);
        }
        std::array<double, 3> open;
        for (int eye = 0; eye < 3; ++eye) {
            const bool sampled = std::isfinite(lowest[eye + 1]) && std::isfinite(highest[eye]);
            open[eye] = sampled ? lowest[eye + 1] - highest[eye] : std::numeric_limits<double>::quiet_NaN();
        }
        return open;
    };

    // Sweep the phase over three UI, from one symbol early to one late
    // The phase runs on into the neighbouring symbols, so an eye that the latency puts across
    // the window's start is measured whole instead of being cut there.
    const int first_phase = -phases;
    const int count = 3 * phases;
    std::vector<std::array<double, 3>> opening(count);
    std::vector<double> worst(count);
    for (int index = 0; index < count; ++index) {
        opening[index] = openings_at(static_cast<double>(first_phase + index) / phases);
        worst[index] = std::min({opening[index][0], opening[index][1], opening[index][2]});
        if (std::isnan(opening[index][0]) || std::isnan(opening[index][1]) || std::isnan(opening[index][2])) {
            worst[index] = std::numeric_limits<double>::quiet_NaN();
        }
    }

    // Take the centre of the widest run of phases that tie for the best worst opening
    const auto [minimum_value, maximum_value] = std::minmax_element(value.begin(), value.end());
    const double tie = 1e-9 * (*maximum_value - *minimum_value) + 1e-300;
    double best_worst = -std::numeric_limits<double>::infinity();
    for (const double opening_here : worst) {
        if (!std::isnan(opening_here)) {
            best_worst = std::max(best_worst, opening_here);
        }
    }
    if (!std::isfinite(best_worst)) {
        throw std::invalid_argument("measure_eye: no phase has a sample of every level");
    }
    const auto tied = [&](int index) { return !std::isnan(worst[index]) && worst[index] >= best_worst - tie; };
    int best = 0;
    int best_run = 0;
    for (int index = 0; index < count; ++index) {
        if (!tied(index) || (index > 0 && tied(index - 1))) {
            continue;
        }
        int run = 0;
        while (index + run < count && tied(index + run)) {
            ++run;
        }
        if (run > best_run) {
            best_run = run;
            best = index + (run - 1) / 2;
        }
    }

    // Extend each eye's opening from the best phase to its zero crossings
    // Each crossing is found by bisection between the last open and the first closed phase. A
    // search that reaches the end of the sweep has no crossing, so it fails.
    EyeResult result;
    const double best_phase = static_cast<double>(first_phase + best) / phases;
    result.best_phase_ui = best_phase - std::floor(best_phase);
    for (int eye = 0; eye < 3; ++eye) {
        result.height_v[eye] = opening[best][eye];
        if (!(opening[best][eye] > 0)) {
            result.width_ui[eye] = 0;
            continue;
        }
        double extent = 0;
        for (const int direction : {1, -1}) {
            int inside = best;
            while (inside + direction >= 0 && inside + direction < count && opening[inside + direction][eye] > 0) {
                inside += direction;
            }
            const int outside = inside + direction;
            if (outside < 0 || outside >= count || std::isnan(opening[outside][eye])) {
                throw std::runtime_error("measure_eye: eye " + std::to_string(eye) +
                                         " is still open at the end of the phase sweep, so it has no width");
            }
            double open_phase = static_cast<double>(first_phase + inside) / phases;
            double closed_phase = static_cast<double>(first_phase + outside) / phases;
            for (int step = 0; step < 40; ++step) {
                const double middle = 0.5 * (open_phase + closed_phase);
                const double open_middle = openings_at(middle)[eye];
                if (open_middle > 0) {
                    open_phase = middle;
                } else {
                    closed_phase = middle;
                }
            }
            extent += std::abs(0.5 * (open_phase + closed_phase) - best_phase);
        }
        result.width_ui[eye] = extent;
    }
    result.height_v_min = *std::min_element(result.height_v.begin(), result.height_v.end());
    result.width_ui_min = *std::min_element(result.width_ui.begin(), result.width_ui.end());
    return result;
}

double level_mismatch_ratio(const std::array<double, 4>& levels) {
    for (std::size_t i = 0; i < levels.size(); ++i) {
        if (!std::isfinite(levels[i])) {
            throw std::invalid_argument("level_mismatch_ratio: level is not finite");
        }
        if (i > 0 && !(levels[i] > levels[i - 1])) {
            throw std::invalid_argument("level_mismatch_ratio: levels are not in order V0 < V1 < V2 < V3");
        }
    }
    const double middle = 0.5 * (levels[0] + levels[3]);
    const double es1 = (levels[1] - middle) / (levels[0] - middle);
    const double es2 = (levels[2] - middle) / (levels[3] - middle);
    return std::min({3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2});
}

double settling_time(const std::vector<double>& time, const std::vector<double>& value,
                     double start, double final_value, double tolerance) {
    check_waveform(time, value, "settling_time");
    if (!(tolerance > 0) || !std::isfinite(tolerance) || !std::isfinite(final_value) || !std::isfinite(start)) {
        throw std::invalid_argument("settling_time: tolerance must be positive and every figure finite");
    }
    if (start < time.front()) {
        throw std::invalid_argument("settling_time: start lies before the waveform");
    }
    if (start >= time.back()) {
        throw std::runtime_error("settling_time: empty window after start");
    }
    const auto outside = [&](double sample) { return std::abs(sample - final_value) > tolerance; };
    if (outside(value.back())) {
        throw std::runtime_error("settling_time: the waveform has not settled by its last sample");
    }

    // Find the last sample outside the band
    std::size_t last_outside = time.size();
    for (std::size_t i = time.size(); i-- > 0 && time[i] > start;) {
        if (outside(value[i])) {
            last_outside = i;
            break;
        }
    }
    double from_time = start;
    double from_value = interpolate(time, value, start);
    if (last_outside == time.size()) {
        if (!outside(from_value)) {
            return 0.0;
        }
    } else {
        from_time = time[last_outside];
        from_value = value[last_outside];
    }

    // Interpolate the band crossing in the next segment
    const auto next = static_cast<std::size_t>(std::upper_bound(time.begin(), time.end(), from_time) - time.begin());
    const double edge = from_value > final_value ? final_value + tolerance : final_value - tolerance;
    const double fraction = (from_value - edge) / (from_value - value[next]);
    return from_time + fraction * (time[next] - from_time) - start;
}

double window_average(const std::vector<double>& time, const std::vector<double>& value, double start, double stop) {
    check_waveform(time, value, "window_average");
    if (!(stop > start)) {
        throw std::invalid_argument("window_average: stop must follow start");
    }
    check_window(time, start, stop, "window_average");
    return integrate(time, value, start, stop) / (stop - start);
}

std::vector<Crossing> crossings(const std::vector<double>& time, const std::vector<double>& value, double level,
                                double start, double stop) {
    check_waveform(time, value, "crossings");
    if (!(stop > start) || !std::isfinite(level)) {
        throw std::invalid_argument("crossings: stop must follow start and the level be finite");
    }
    check_window(time, start, stop, "crossings");

    // Count a sample exactly on the level with the side it leaves to
    std::vector<Crossing> found;
    for (std::size_t i = 1; i < time.size(); ++i) {
        if (time[i] < start || time[i - 1] > stop) {
            continue;
        }
        const bool below_before = value[i - 1] < level;
        const bool below_after = value[i] < level;
        if (below_before == below_after) {
            continue;
        }
        const double fraction = (level - value[i - 1]) / (value[i] - value[i - 1]);
        const double t = time[i - 1] + fraction * (time[i] - time[i - 1]);
        if (t >= start && t <= stop) {
            found.push_back({t, below_before});
        }
    }
    return found;
}

std::vector<double> symbol_averaged_common_mode(const std::vector<double>& time,
                                                const std::vector<double>& positive,
                                                const std::vector<double>& negative,
                                                double first_symbol_start, double ui, int count) {
    check_waveform(time, positive, "symbol_averaged_common_mode");
    check_waveform(time, negative, "symbol_averaged_common_mode");
    if (!(ui > 0) || !std::isfinite(ui)) {
        throw std::invalid_argument("symbol_averaged_common_mode: ui must be positive");
    }
    if (count <= 0) {
        throw std::invalid_argument("symbol_averaged_common_mode: count must be positive");
    }
    check_window(time, first_symbol_start, first_symbol_start + count * ui, "symbol_averaged_common_mode");

    std::vector<double> common(time.size());
    for (std::size_t i = 0; i < time.size(); ++i) {
        common[i] = 0.5 * (positive[i] + negative[i]);
    }
    std::vector<double> average(count);
    for (int k = 0; k < count; ++k) {
        const double begin = first_symbol_start + k * ui;
        average[k] = integrate(time, common, begin, begin + ui) / ui;
    }
    return average;
}

double supply_ripple(const std::vector<double>& time, const std::vector<double>& supply,
                     const std::vector<double>& ground, double start, double stop) {
    check_waveform(time, supply, "supply_ripple");
    check_waveform(time, ground, "supply_ripple");
    if (!(stop > start)) {
        throw std::invalid_argument("supply_ripple: stop must follow start");
    }
    check_window(time, start, stop, "supply_ripple");

    // Local supply and its mean over the window
    std::vector<double> local(time.size());
    for (std::size_t i = 0; i < time.size(); ++i) {
        local[i] = supply[i] - ground[i];
    }
    const double mean = integrate(time, local, start, stop) / (stop - start);

    // Largest deviation, at the window's ends and at every sample inside it
    double ripple = std::max(std::abs(interpolate(time, local, start) - mean),
                             std::abs(interpolate(time, local, stop) - mean));
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] > start && time[i] < stop) {
            ripple = std::max(ripple, std::abs(local[i] - mean));
        }
    }
    return ripple;
}

double energy_pj_per_bit(const std::vector<double>& time, const std::vector<double>& supply_current,
                         double supply_volts, double start, double stop, double bits) {
    check_waveform(time, supply_current, "energy_pj_per_bit");
    if (!std::isfinite(supply_volts) || !(bits > 0) || !std::isfinite(bits)) {
        throw std::invalid_argument("energy_pj_per_bit: supply volts must be finite and bits positive");
    }
    if (!(stop > start)) {
        throw std::invalid_argument("energy_pj_per_bit: stop must follow start");
    }
    check_window(time, start, stop, "energy_pj_per_bit");
    const double charge = integrate(time, supply_current, start, stop);
    return supply_volts * charge / bits * 1e12;
}

}  // namespace ribtx4
