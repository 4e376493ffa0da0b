// Eye and error-rate estimate of the model
#include <algorithm>
#include <cmath>
#include <limits>
#include <numeric>
#include <stdexcept>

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

double normal_tail(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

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
            add_step(msb_after > msb_before ? msb_rise : msb_fall, amplitude,
                     launch + steps.window_delay_msb_s[n % 8]);
        }
        if (lsb_after != lsb_before) {
            const double amplitude = static_v[2 * msb_after + lsb_after] - static_v[2 * msb_after + lsb_before];
            add_step(lsb_after > lsb_before ? lsb_rise : lsb_fall, amplitude,
                     launch + steps.window_delay_lsb_s[n % 8]);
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

BerEstimate estimate_ber(const BlockFigures& figures, int code_msb, int code_lsb, const std::vector<int>& levels,
                         double first_symbol_start_s, double noise_rms_v, double random_jitter_s) {
    if (!(noise_rms_v >= 0) || !(random_jitter_s >= 0))
        throw std::invalid_argument("estimate_ber: noise and jitter must not be negative");
    const Waveform wave = far_waveform(figures, code_msb, code_lsb, levels);
    const double ui = unit_interval(figures);
    const EyeResult eye = measure_eye(wave.time_s, wave.value_v, first_symbol_start_s, ui, levels);
    const double dt = wave.time_s[1] - wave.time_s[0];
    const auto sample = [&](double t) {
        const double position = std::clamp(t / dt, 0.0, static_cast<double>(wave.time_s.size() - 2));
        const auto index = static_cast<size_t>(position);
        const double fraction = position - static_cast<double>(index);
        return wave.value_v[index] + fraction * (wave.value_v[index + 1] - wave.value_v[index]);
    };

    // Unwrap the best phase: take the one of three neighbours that opens the eyes most
    double phase = eye.best_phase_ui;
    double best_opening = -std::numeric_limits<double>::infinity();
    std::array<double, 3> thresholds{};
    for (double candidate : {eye.best_phase_ui - 1, eye.best_phase_ui, eye.best_phase_ui + 1}) {
        std::array<double, 4> lowest;
        std::array<double, 4> highest;
        lowest.fill(std::numeric_limits<double>::infinity());
        highest.fill(-std::numeric_limits<double>::infinity());
        for (size_t k = 0; k < levels.size(); ++k) {
            const double v = sample(first_symbol_start_s + (k + candidate) * ui);
            lowest[levels[k]] = std::min(lowest[levels[k]], v);
            highest[levels[k]] = std::max(highest[levels[k]], v);
        }
        double opening = std::numeric_limits<double>::infinity();
        for (int e = 0; e < 3; ++e)
            opening = std::min(opening, lowest[e + 1] - highest[e]);
        if (opening > best_opening) {
            best_opening = opening;
            phase = candidate;
            for (int e = 0; e < 3; ++e)
                thresholds[e] = 0.5 * (lowest[e + 1] + highest[e]);
        }
    }

    // Symbol errors at the slicers, noise and jitter combined
    double symbol_errors = 0;
    for (size_t k = 0; k < levels.size(); ++k) {
        const double t = first_symbol_start_s + (k + phase) * ui;
        const double v = sample(t);
        const double slope = (sample(t + dt) - sample(t - dt)) / (2 * dt);
        const double sigma = std::hypot(noise_rms_v, slope * random_jitter_s);
        const int level = levels[k];
        const auto beyond = [&](double distance) {
            if (sigma == 0)
                return distance > 0 ? 0.0 : 1.0;
            return normal_tail(distance / sigma);
        };
        if (level > 0)
            symbol_errors += beyond(v - thresholds[level - 1]);
        if (level < 3)
            symbol_errors += beyond(thresholds[level] - v);
    }
    const double symbol_error_rate = symbol_errors / static_cast<double>(levels.size());
    return {symbol_error_rate / 2, noise_rms_v, random_jitter_s};
}

}  // namespace ribtx4::model
