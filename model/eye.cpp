// Eye, error rate and bathtub of the model
#include <algorithm>
#include <array>
#include <cmath>
#include <iterator>
#include <limits>
#include <numeric>
#include <stdexcept>
#include <string>
#include <utility>

#include "measure/measure.hpp"
#include "model/analog.hpp"
#include "model/model.hpp"

namespace ribtx4::model {

namespace {

constexpr int symbols_per_word = 16;

const EyeSteps& eye_steps(const BlockFigures& figures) {
    if (!figures.eye)
        throw std::runtime_error("figures from " + figures.source + " have no level steps for the eye");
    return *figures.eye;
}

// Step response scaled to end at 1
std::vector<double> normalised(const std::vector<double>& step, const char* name) {
    const double final_value = step.back();
    const double peak = *std::max_element(step.begin(), step.end(),
                                          [](double a, double b) { return std::fabs(a) < std::fabs(b); });
    if (!(std::fabs(final_value) > 0.1 * std::fabs(peak)) || final_value == 0)
        throw std::runtime_error(std::string("level step ") + name + " does not settle to a final value");
    std::vector<double> shape(step.size());
    std::transform(step.begin(), step.end(), shape.begin(), [&](double v) { return v / final_value; });
    return shape;
}

double shape_at(const std::vector<double>& shape, double dt, double t) {
    if (t <= 0)
        return 0;
    const double position = t / dt;
    const auto index = static_cast<size_t>(position);
    if (index + 1 >= shape.size())
        return 1;
    const double fraction = position - static_cast<double>(index);
    return shape[index] + fraction * (shape[index + 1] - shape[index]);
}

double unit_interval(const BlockFigures& figures) { return figures.word_clock_s / symbols_per_word; }

}  // namespace

Waveform far_waveform(const BlockFigures& figures, int code_msb, int code_lsb, const std::vector<int>& levels) {
    const EyeSteps& steps = eye_steps(figures);
    if (levels.empty())
        throw std::invalid_argument("far_waveform: no symbols");
    for (int level : levels)
        if (level < 0 || level > 3)
            throw std::invalid_argument("far_waveform: level index outside 0..3");
    const double ui = unit_interval(figures);
    const double dt = steps.step_dt_s;
    const std::array<double, 4> static_v = far_levels(figures.levels, code_msb, code_lsb);

    // Shapes of the four steps
    const std::vector<double> msb_rise = normalised(steps.far_step_msb_rise_v, "far_step_msb_rise_v");
    const std::vector<double> msb_fall = normalised(steps.far_step_msb_fall_v, "far_step_msb_fall_v");
    const std::vector<double> lsb_rise = normalised(steps.far_step_lsb_rise_v, "far_step_lsb_rise_v");
    const std::vector<double> lsb_fall = normalised(steps.far_step_lsb_fall_v, "far_step_lsb_fall_v");
    const size_t longest = std::max({msb_rise.size(), msb_fall.size(), lsb_rise.size(), lsb_fall.size()});

    // Time grid from the first launch to the last step's end
    const double duration = levels.size() * ui + longest * dt + 2 * ui;
    const auto samples = static_cast<size_t>(std::ceil(duration / dt)) + 1;
    Waveform wave;
    wave.time_s.resize(samples);
    for (size_t i = 0; i < samples; ++i)
        wave.time_s[i] = i * dt;
    wave.value_v.assign(samples, static_v[levels.front()]);

    // Add one step for each bridge transition
    // The deck steps each bridge with the other one low, and with the other bridge high a step
    // is the mirror image of the opposite one. The falling shape therefore serves every step that
    // ends on an outer level and the rising shape every step that ends on an inner one.
    const auto add_step = [&](const std::vector<double>& shape, double amplitude, double edge) {
        const auto first = static_cast<size_t>(std::max(0.0, std::floor(edge / dt)));
        for (size_t i = first; i < samples; ++i)
            wave.value_v[i] += amplitude * shape_at(shape, dt, wave.time_s[i] - edge);
    };
    for (size_t n = 1; n < levels.size(); ++n) {
        const int msb_before = levels[n - 1] >> 1;
        const int lsb_before = levels[n - 1] & 1;
        const int msb_after = levels[n] >> 1;
        const int lsb_after = levels[n] & 1;
        const double launch = n * ui;
        if (msb_after != msb_before) {
            const double amplitude = static_v[2 * msb_after + lsb_before] - static_v[2 * msb_before + lsb_before];
            const bool outward = msb_after == lsb_before;
            add_step(outward ? msb_fall : msb_rise, amplitude, launch + steps.window_delay_msb_s[n % 8]);
        }
        if (lsb_after != lsb_before) {
            const double amplitude = static_v[2 * msb_after + lsb_after] - static_v[2 * msb_after + lsb_before];
            const bool outward = lsb_after == msb_after;
            add_step(outward ? lsb_fall : lsb_rise, amplitude, launch + steps.window_delay_lsb_s[n % 8]);
        }
    }
    return wave;
}

double far_latency_s(const BlockFigures& figures) {
    const EyeSteps& steps = eye_steps(figures);
    const std::vector<double> shape = normalised(steps.far_step_msb_rise_v, "far_step_msb_rise_v");
    const double mean_delay =
        std::accumulate(steps.window_delay_msb_s.begin(), steps.window_delay_msb_s.end(), 0.0) / 8;
    for (size_t i = 1; i < shape.size(); ++i)
        if (shape[i - 1] < 0.5 && shape[i] >= 0.5) {
            const double fraction = (0.5 - shape[i - 1]) / (shape[i] - shape[i - 1]);
            return (i - 1 + fraction) * steps.step_dt_s + mean_delay;
        }
    throw std::runtime_error("far_step_msb_rise_v never crosses half of its final value");
}

EyeFigures model_eye(const BlockFigures& figures, int code_msb, int code_lsb, const std::vector<int>& levels,
                     double first_symbol_start_s) {
    const Waveform wave = far_waveform(figures, code_msb, code_lsb, levels);
    const EyeResult eye =
        measure_eye(wave.time_s, wave.value_v, first_symbol_start_s, unit_interval(figures), levels);
    return {1e3 * eye.height_v_min, eye.width_ui_min, eye.best_phase_ui};
}

namespace {

// Natural log of the Gaussian tail, on the asymptotic series of erfc where erfc underflows
double log_normal_tail(double x) {
    const double z = x / std::sqrt(2.0);
    if (z < 20)
        return std::log(0.5 * std::erfc(z));
    constexpr double pi = 3.14159265358979323846;
    const double u = 1 / (2 * z * z);
    return std::log(0.5 / (z * std::sqrt(pi))) - z * z + std::log1p(-u + 3 * u * u - 15 * u * u * u);
}

double log_add(double a, double b) {
    if (a < b)
        std::swap(a, b);
    if (b == -std::numeric_limits<double>::infinity())
        return a;
    return a + std::log1p(std::exp(b - a));
}

// Model waveform with the best phase and the slicer levels there
struct StatisticalEye {
    Waveform wave;
    std::vector<int> levels;
    double start_s = 0;
    double ui = 0;
    double best_phase_ui = 0;
    std::array<double, 3> thresholds{};

    double sample(double t) const {
        const double dt = wave.time_s[1] - wave.time_s[0];
        const double position = std::clamp(t / dt, 0.0, static_cast<double>(wave.time_s.size() - 2));
        const auto index = static_cast<size_t>(position);
        const double fraction = position - static_cast<double>(index);
        return wave.value_v[index] + fraction * (wave.value_v[index + 1] - wave.value_v[index]);
    }
};

void check_assumptions(const char* caller, double noise_rms_v, double random_jitter_s) {
    if (!(noise_rms_v >= 0) || !(random_jitter_s >= 0))
        throw std::invalid_argument(std::string(caller) + ": noise and jitter must not be negative");
}

StatisticalEye statistical_eye(const BlockFigures& figures, int code_msb, int code_lsb,
                               const std::vector<int>& levels, double first_symbol_start_s) {
    StatisticalEye eye;
    eye.wave = far_waveform(figures, code_msb, code_lsb, levels);
    eye.levels = levels;
    eye.start_s = first_symbol_start_s;
    eye.ui = unit_interval(figures);
    const EyeResult measured = measure_eye(eye.wave.time_s, eye.wave.value_v, eye.start_s, eye.ui, levels);

    // Unwrap the best phase: take the one of three neighbours that opens the eyes most
    eye.best_phase_ui = measured.best_phase_ui;
    double best_opening = -std::numeric_limits<double>::infinity();
    for (double candidate : {measured.best_phase_ui - 1, measured.best_phase_ui, measured.best_phase_ui + 1}) {
        std::array<double, 4> lowest;
        std::array<double, 4> highest;
        lowest.fill(std::numeric_limits<double>::infinity());
        highest.fill(-std::numeric_limits<double>::infinity());
        for (size_t k = 0; k < levels.size(); ++k) {
            const double v = eye.sample(eye.start_s + (k + candidate) * eye.ui);
            lowest[levels[k]] = std::min(lowest[levels[k]], v);
            highest[levels[k]] = std::max(highest[levels[k]], v);
        }
        double opening = std::numeric_limits<double>::infinity();
        for (int e = 0; e < 3; ++e)
            opening = std::min(opening, lowest[e + 1] - highest[e]);
        if (opening > best_opening) {
            best_opening = opening;
            eye.best_phase_ui = candidate;
            for (int e = 0; e < 3; ++e)
                eye.thresholds[e] = 0.5 * (lowest[e + 1] + highest[e]);
        }
    }
    return eye;
}

// Natural log of the bit-error rate at each slicer, noise and jitter combined
std::array<double, 3> slicer_log_ber(const StatisticalEye& eye, double phase_ui, double noise_rms_v,
                                     double random_jitter_s) {
    const double dt = eye.wave.time_s[1] - eye.wave.time_s[0];
    std::array<double, 3> log_errors;
    log_errors.fill(-std::numeric_limits<double>::infinity());
    for (size_t k = 0; k < eye.levels.size(); ++k) {
        const double t = eye.start_s + (k + phase_ui) * eye.ui;
        const double v = eye.sample(t);
        const double slope = (eye.sample(t + dt) - eye.sample(t - dt)) / (2 * dt);
        const double sigma = std::hypot(noise_rms_v, slope * random_jitter_s);
        const auto log_beyond = [&](double distance) {
            if (sigma == 0)
                return distance > 0 ? -std::numeric_limits<double>::infinity() : 0.0;
            return log_normal_tail(distance / sigma);
        };
        const int level = eye.levels[k];
        if (level > 0)
            log_errors[level - 1] = log_add(log_errors[level - 1], log_beyond(v - eye.thresholds[level - 1]));
        if (level < 3)
            log_errors[level] = log_add(log_errors[level], log_beyond(eye.thresholds[level] - v));
    }

    // One bit in error for each symbol error (Gray)
    const double log_bits = std::log(2.0 * static_cast<double>(eye.levels.size()));
    for (double& value : log_errors)
        value -= log_bits;
    return log_errors;
}

double log_total(const std::array<double, 3>& log_ber) {
    return log_add(log_add(log_ber[0], log_ber[1]), log_ber[2]);
}

}  // namespace

BerEstimate estimate_ber(const BlockFigures& figures, int code_msb, int code_lsb, const std::vector<int>& levels,
                         double first_symbol_start_s, double noise_rms_v, double random_jitter_s) {
    check_assumptions("estimate_ber", noise_rms_v, random_jitter_s);
    const StatisticalEye eye = statistical_eye(figures, code_msb, code_lsb, levels, first_symbol_start_s);
    const auto log_ber = slicer_log_ber(eye, eye.best_phase_ui, noise_rms_v, random_jitter_s);
    return {std::exp(log_total(log_ber)), noise_rms_v, random_jitter_s};
}

Bathtub bathtub(const BlockFigures& figures, int code_msb, int code_lsb, const std::vector<int>& levels,
                double first_symbol_start_s, double noise_rms_v, double random_jitter_s, int phases_per_ui,
                double span_ui) {
    check_assumptions("bathtub", noise_rms_v, random_jitter_s);
    if (phases_per_ui < 2 || !(span_ui > 0))
        throw std::invalid_argument("bathtub: at least two phases a UI and a positive span are needed");
    const StatisticalEye eye = statistical_eye(figures, code_msb, code_lsb, levels, first_symbol_start_s);
    Bathtub result{eye.best_phase_ui, noise_rms_v, random_jitter_s, {}};

    // Sweep the phase across the eye and into its neighbours
    const int steps = static_cast<int>(std::lround(span_ui * phases_per_ui));
    const double log10_e = 1 / std::log(10.0);
    for (int step = -steps; step <= steps; ++step) {
        BathtubPoint point;
        point.phase_ui = static_cast<double>(step) / phases_per_ui;
        const auto log_ber = slicer_log_ber(eye, eye.best_phase_ui + point.phase_ui, noise_rms_v, random_jitter_s);
        point.log10_ber = log10_e * log_total(log_ber);
        for (int e = 0; e < 3; ++e)
            point.eye_log10_ber[e] = log10_e * log_ber[e];
        point.worst_eye = static_cast<int>(std::max_element(log_ber.begin(), log_ber.end()) - log_ber.begin());
        result.points.push_back(point);
    }
    return result;
}

double bathtub_width_ui(const Bathtub& bathtub, double ber) {
    if (!(ber > 0))
        throw std::invalid_argument("bathtub_width_ui: the rate must be positive");
    const double target = std::log10(ber);
    const auto& points = bathtub.points;
    const auto centre = std::min_element(points.begin(), points.end(), [](const auto& a, const auto& b) {
        return std::fabs(a.phase_ui) < std::fabs(b.phase_ui);
    });
    if (centre == points.end() || centre->log10_ber > target)
        return 0;

    // Walk out to each wall and interpolate the crossing
    const auto crossing = [&](auto first, auto last) {
        auto inside = first;
        for (auto point = std::next(first); point != last; ++point) {
            if (point->log10_ber > target) {
                const double share = (target - inside->log10_ber) / (point->log10_ber - inside->log10_ber);
                return inside->phase_ui + share * (point->phase_ui - inside->phase_ui);
            }
            inside = point;
        }
        return inside->phase_ui;
    };
    const double right = crossing(centre, points.end());
    const double left = crossing(std::make_reverse_iterator(std::next(centre)), points.rend());
    return right - left;
}

}  // namespace ribtx4::model
