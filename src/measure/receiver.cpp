// Receiver measurements
#include "measure/receiver.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

#include "measure/trace.hpp"

namespace ribtx4 {

namespace {

void check_samples(const std::vector<double>& samples, const std::vector<int>& levels, int kind, const char* what)
{
    if (kind < 0 || kind > 2)
        throw std::invalid_argument(std::string(what) + ": slicer kind outside 0..2");
    if (samples.size() != levels.size())
        throw std::invalid_argument(std::string(what) + ": samples and levels differ in length");
    for (std::size_t i = 0; i < samples.size(); ++i) {
        if (levels[i] < 0 || levels[i] > 3)
            throw std::invalid_argument(std::string(what) + ": level index outside 0..3");
        if (!std::isfinite(samples[i]))
            throw std::invalid_argument(std::string(what) + ": sample " + std::to_string(i) + " is not finite");
    }
}

}  // namespace

EyeSpan measure_eye_span(const std::vector<double>& time, const std::vector<double>& value,
                         double first_symbol_start, double ui, const std::vector<int>& levels, int phases_per_ui)
{
    if (time.size() < 2 || time.size() != value.size())
        throw std::invalid_argument("measure_eye_span: the waveform is empty or its time and value differ in length");
    for (std::size_t i = 0; i < time.size(); ++i)
        if (!std::isfinite(time[i]) || !std::isfinite(value[i]) || (i > 0 && !(time[i] > time[i - 1])))
            throw std::invalid_argument("measure_eye_span: sample " + std::to_string(i) +
                                        " is not finite or its time does not increase");
    if (!(ui > 0) || !std::isfinite(first_symbol_start) || phases_per_ui < 4)
        throw std::invalid_argument("measure_eye_span: the UI, the start or the phase count is not usable");
    std::array<bool, 4> present{};
    for (const int level : levels) {
        if (level < 0 || level > 3)
            throw std::invalid_argument("measure_eye_span: level index outside 0..3");
        present[level] = true;
    }
    if (!std::all_of(present.begin(), present.end(), [](bool seen) { return seen; }))
        throw std::invalid_argument("measure_eye_span: every level must occur at least once");
    const double first_sample = first_symbol_start - 0.5 * ui;
    const double last_sample = first_symbol_start + (static_cast<double>(levels.size()) + 0.5) * ui;
    if (first_sample < time.front() || last_sample > time.back())
        throw std::invalid_argument("measure_eye_span: the sweep reaches outside the waveform");

    // Smallest of the three openings at one phase
    const auto opening_at = [&](double phase) {
        std::array<double, 4> lowest;
        std::array<double, 4> highest;
        lowest.fill(std::numeric_limits<double>::infinity());
        highest.fill(-std::numeric_limits<double>::infinity());
        for (std::size_t k = 0; k < levels.size(); ++k) {
            const double sample = interpolate(time, value, first_symbol_start + (static_cast<double>(k) + phase) * ui);
            lowest[levels[k]] = std::min(lowest[levels[k]], sample);
            highest[levels[k]] = std::max(highest[levels[k]], sample);
        }
        double opening = std::numeric_limits<double>::infinity();
        for (int eye = 0; eye < 3; ++eye) {
            double below = -std::numeric_limits<double>::infinity();
            double above = std::numeric_limits<double>::infinity();
            for (int level = 0; level <= eye; ++level)
                below = std::max(below, highest[level]);
            for (int level = eye + 1; level < 4; ++level)
                above = std::min(above, lowest[level]);
            opening = std::min(opening, above - below);
        }
        return opening;
    };

    // Sweep, then the best phase
    const int steps = 2 * phases_per_ui;
    std::vector<double> phase(steps + 1), opening(steps + 1);
    std::size_t best = 0;
    for (int step = 0; step <= steps; ++step) {
        phase[step] = -0.5 + static_cast<double>(step) / phases_per_ui;
        opening[step] = opening_at(phase[step]);
        if (opening[step] > opening[best])
            best = step;
    }
    if (!(opening[best] > 0))
        throw std::runtime_error("measure_eye_span: the eye is closed at every phase");
    EyeSpan span;
    span.best_phase_ui = phase[best];
    span.opening_v = opening[best];

    // Walk out to each side's zero crossing and bisect it
    const auto edge = [&](int direction) {
        long inside = static_cast<long>(best);
        while (true) {
            const long next = inside + direction;
            if (next < 0 || next > steps)
                throw std::runtime_error("measure_eye_span: the eye is still open at the end of the sweep");
            if (!(opening[next] > 0))
                break;
            inside = next;
        }
        double open = phase[inside];
        double closed = phase[inside + direction];
        for (int iteration = 0; iteration < 30; ++iteration) {
            const double middle = (open + closed) / 2;
            (opening_at(middle) > 0 ? open : closed) = middle;
        }
        return (open + closed) / 2;
    };
    span.left_ui = edge(-1);
    span.right_ui = edge(1);
    return span;
}

SlicerGap slicer_gap(const std::vector<double>& samples, const std::vector<int>& levels, int kind)
{
    check_samples(samples, levels, kind, "slicer_gap");
    SlicerGap gap;
    gap.lower_max_v = -std::numeric_limits<double>::infinity();
    gap.upper_min_v = std::numeric_limits<double>::infinity();
    for (std::size_t i = 0; i < samples.size(); ++i) {
        if (levels[i] > kind) {
            gap.upper_min_v = std::min(gap.upper_min_v, samples[i]);
            ++gap.upper_count;
        } else {
            gap.lower_max_v = std::max(gap.lower_max_v, samples[i]);
            ++gap.lower_count;
        }
    }
    if (gap.lower_count == 0 || gap.upper_count == 0)
        throw std::invalid_argument("slicer_gap: no sample on one side of the threshold");
    return gap;
}

double slicer_margin(const std::vector<double>& samples, const std::vector<int>& levels, int kind,
                     double threshold_v)
{
    check_samples(samples, levels, kind, "slicer_margin");
    if (samples.empty())
        throw std::invalid_argument("slicer_margin: no sample");
    if (!std::isfinite(threshold_v))
        throw std::invalid_argument("slicer_margin: the threshold is not finite");
    double margin = std::numeric_limits<double>::infinity();
    for (std::size_t i = 0; i < samples.size(); ++i)
        margin = std::min(margin, levels[i] > kind ? samples[i] - threshold_v : threshold_v - samples[i]);
    return margin;
}

int nearest_code(const std::vector<double>& table, double target)
{
    if (table.empty() || !std::isfinite(target))
        throw std::invalid_argument("nearest_code: an empty table or a target that is not finite");
    int best = 0;
    for (std::size_t code = 0; code < table.size(); ++code) {
        if (!std::isfinite(table[code]))
            throw std::invalid_argument("nearest_code: entry " + std::to_string(code) + " is not finite");
        if (std::abs(table[code] - target) < std::abs(table[best] - target))
            best = static_cast<int>(code);
    }
    return best;
}

}  // namespace ribtx4
