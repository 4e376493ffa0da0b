// Lane measurements
#include "measure/measure.hpp"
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

// Interpolate without checks; the caller has validated the waveform
double interpolate(const std::vector<double>& time, const std::vector<double>& value, double t) {
    if (t <= time.front()) {
        return value.front();
    }
    if (t >= time.back()) {
        return value.back();
    }
    const auto upper = static_cast<std::size_t>(std::upper_bound(time.begin(), time.end(), t) - time.begin());
    const std::size_t lower = upper - 1;
    const double fraction = (t - time[lower]) / (time[upper] - time[lower]);
    return value[lower] + fraction * (value[upper] - value[lower]);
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

    // Sweep the phase and slice each eye by the known symbols
    std::array<std::vector<double>, 3> opening;
    for (auto& eye : opening) {
        eye.assign(phases, 0.0);
    }
    std::vector<double> worst(phases);
    for (int phase = 0; phase < phases; ++phase) {
        std::array<double, 4> lowest;
        std::array<double, 4> highest;
        lowest.fill(std::numeric_limits<double>::infinity());
        highest.fill(-std::numeric_limits<double>::infinity());
        for (std::size_t k = 0; k < symbols; ++k) {
            const double t = first_symbol_start + (static_cast<double>(k) + static_cast<double>(phase) / phases) * ui;
            const double sample = interpolate(time, value, t);
            const int level = levels[k];
            lowest[level] = std::min(lowest[level], sample);
            highest[level] = std::max(highest[level], sample);
        }
        worst[phase] = std::numeric_limits<double>::infinity();
        for (int eye = 0; eye < 3; ++eye) {
            opening[eye][phase] = lowest[eye + 1] - highest[eye];
            worst[phase] = std::min(worst[phase], opening[eye][phase]);
        }
    }

    // Take the centre of the widest run of phases that tie for the best worst opening
    const auto [minimum_value, maximum_value] = std::minmax_element(value.begin(), value.end());
    const double tie = 1e-9 * (*maximum_value - *minimum_value) + 1e-300;
    const double best_worst = *std::max_element(worst.begin(), worst.end());
    int best_phase = 0;
    int best_run = 0;
    for (int phase = 0; phase < phases; ++phase) {
        const int previous = (phase + phases - 1) % phases;
        const bool tied = worst[phase] >= best_worst - tie;
        const bool run_start = tied && (worst[previous] < best_worst - tie || phase == 0);
        if (!run_start) {
            continue;
        }
        int run = 0;
        while (run < phases && worst[(phase + run) % phases] >= best_worst - tie) {
            ++run;
        }
        if (run > best_run) {
            best_run = run;
            best_phase = (phase + (run - 1) / 2) % phases;
        }
    }

    // Extend each eye's opening from the best phase to its zero crossings
    EyeResult result;
    result.best_phase_ui = static_cast<double>(best_phase) / phases;
    for (int eye = 0; eye < 3; ++eye) {
        const auto& open = opening[eye];
        result.height_v[eye] = open[best_phase];
        if (open[best_phase] <= 0) {
            result.width_ui[eye] = 0;
            continue;
        }
        double extent = 0;
        bool closes = false;
        for (const int direction : {1, -1}) {
            for (int step = 1; step < phases; ++step) {
                const int here = ((best_phase + direction * step) % phases + phases) % phases;
                const int inside = ((best_phase + direction * (step - 1)) % phases + phases) % phases;
                if (open[here] <= 0) {
                    extent += (step - 1) + open[inside] / (open[inside] - open[here]);
                    closes = true;
                    break;
                }
            }
        }
        result.width_ui[eye] = closes ? std::min(1.0, extent / phases) : 1.0;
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
