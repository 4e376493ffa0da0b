// Block figures file
#include <algorithm>
#include <cmath>
#include <fstream>
#include <stdexcept>

#include "model/figures_json.hpp"

namespace ribtx4::model {

const std::array<const char*, 4> tap_keys = {"outer", "inner", "outer_neg", "inner_neg"};

namespace {

using nlohmann::json;

class Reader {
public:
    explicit Reader(std::string path) : path_(std::move(path)) {}

    [[noreturn]] void fail(const std::string& field, const std::string& problem) const {
        throw std::runtime_error("figures file " + path_ + ": " + field + " " + problem);
    }

    const json& member(const json& parent, const std::string& parent_name, const std::string& key) const {
        const std::string field = parent_name.empty() ? key : parent_name + "." + key;
        if (!parent.is_object())
            fail(parent_name, "is not an object");
        auto found = parent.find(key);
        if (found == parent.end())
            fail(field, "is missing");
        return *found;
    }

    double number(const json& value, const std::string& field) const {
        if (!value.is_number())
            fail(field, "is not a number");
        const double result = value.get<double>();
        if (!std::isfinite(result))
            fail(field, "is not finite");
        return result;
    }

    double number(const json& parent, const std::string& parent_name, const std::string& key) const {
        return number(member(parent, parent_name, key), parent_name + "." + key);
    }

    double at_least(const json& parent, const std::string& parent_name, const std::string& key,
                    double lowest, bool strict) const {
        const double value = number(parent, parent_name, key);
        if (strict ? !(value > lowest) : !(value >= lowest))
            fail(parent_name + "." + key, std::string("must be ") + (strict ? "above " : "at least ") +
                                              std::to_string(lowest));
        return value;
    }

    std::string text(const json& parent, const std::string& key) const {
        const json& value = member(parent, "", key);
        if (!value.is_string())
            fail(key, "is not a string");
        return value.get<std::string>();
    }

    std::vector<double> vector(const json& value, const std::string& field, size_t size = 0) const {
        if (!value.is_array())
            fail(field, "is not an array");
        if (size != 0 && value.size() != size)
            fail(field, "has " + std::to_string(value.size()) + " entries, not " + std::to_string(size));
        if (value.empty())
            fail(field, "is empty");
        std::vector<double> result;
        for (size_t i = 0; i < value.size(); ++i)
            result.push_back(number(value[i], field + "[" + std::to_string(i) + "]"));
        return result;
    }

    CodeTable table(const json& levels, const std::string& key) const {
        const std::string field = "levels." + key;
        const json& value = member(levels, "levels", key);
        if (!value.is_array() || value.size() != symbol_count)
            fail(field, "must hold 4 rows, one a symbol");
        CodeTable result{};
        for (int s = 0; s < symbol_count; ++s) {
            const auto row = vector(value[s], field + "[" + std::to_string(s) + "]", code_count);
            std::copy(row.begin(), row.end(), result[s].begin());
        }
        return result;
    }

    template <size_t N>
    std::array<double, N> fixed(const json& parent, const std::string& parent_name, const std::string& key) const {
        const auto values = vector(member(parent, parent_name, key), parent_name + "." + key, N);
        std::array<double, N> result{};
        std::copy(values.begin(), values.end(), result.begin());
        return result;
    }

private:
    std::string path_;
};

nlohmann::ordered_json table_json(const CodeTable& table) {
    nlohmann::ordered_json rows = nlohmann::ordered_json::array();
    for (const auto& row : table)
        rows.push_back(std::vector<double>(row.begin(), row.end()));
    return rows;
}

}  // namespace

BlockFigures read_figures(const std::string& path) {
    const Reader reader(path);
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("figures file " + path + ": cannot be opened");
    json root;
    try {
        file >> root;
    } catch (const json::exception& error) {
        throw std::runtime_error("figures file " + path + ": not valid JSON (" + error.what() + ")");
    }

    BlockFigures figures;
    figures.source = reader.text(root, "source");
    figures.corner = reader.text(root, "corner");
    figures.word_clock_s = reader.at_least(root, "", "word_clock_s", 0, true);

    // Level tables
    const json& levels = reader.member(root, "", "levels");
    figures.levels.near_msb_sweep = reader.table(levels, "near_msb_sweep");
    figures.levels.near_lsb_sweep = reader.table(levels, "near_lsb_sweep");
    figures.levels.common_msb_sweep = reader.table(levels, "common_msb_sweep");
    figures.levels.common_lsb_sweep = reader.table(levels, "common_lsb_sweep");
    figures.levels.far_msb_sweep = reader.table(levels, "far_msb_sweep");
    figures.levels.far_lsb_sweep = reader.table(levels, "far_lsb_sweep");

    // Taps
    const json& taps = reader.member(root, "", "taps");
    figures.taps.outer_v = reader.at_least(taps, "taps", "outer_v", 0, true);
    figures.taps.inner_v = reader.at_least(taps, "taps", "inner_v", 0, true);
    figures.taps.centre_v = reader.at_least(taps, "taps", "centre_v", 0, true);
    if (figures.taps.inner_v >= figures.taps.outer_v)
        reader.fail("taps.inner_v", "must lie below taps.outer_v");

    // Code-step lag
    const json& lag = reader.member(root, "", "lag");
    figures.lag.immediate_fraction = reader.at_least(lag, "lag", "immediate_fraction", 0, false);
    if (figures.lag.immediate_fraction > 1)
        reader.fail("lag.immediate_fraction", "must not exceed 1");
    figures.lag.diff_tau_s = reader.at_least(lag, "lag", "diff_tau_s", 0, true);
    figures.lag.common_kick_v_per_code = reader.number(lag, "lag", "common_kick_v_per_code");
    figures.lag.common_tau_s = reader.at_least(lag, "lag", "common_tau_s", 0, true);
    figures.lag.settle_s = reader.at_least(lag, "lag", "settle_s", 0, false);

    // Comparator
    const json& comparator = reader.member(root, "", "comparator");
    figures.comparator.offset_by_code_v = reader.fixed<code_count>(comparator, "comparator", "offset_by_code_v");
    const json& shifts = reader.member(comparator, "comparator", "trip_shift_v");
    for (const char* key : tap_keys)
        figures.comparator.trip_shift_v[key] = reader.fixed<2>(shifts, "comparator.trip_shift_v", key);
    const double trip_code = reader.number(comparator, "comparator", "trip_code");
    if (trip_code != std::floor(trip_code) || trip_code < 0 || trip_code > code_count - 1)
        reader.fail("comparator.trip_code", "must be a code from 0 to 31");
    figures.comparator.trip_code = static_cast<int>(trip_code);
    figures.comparator.common_mode_gain_per_v = reader.number(comparator, "comparator", "common_mode_gain_per_v");
    figures.comparator.settle_s = reader.at_least(comparator, "comparator", "settle_s", 0, false);
    figures.comparator.noise_rms_v = reader.at_least(comparator, "comparator", "noise_rms_v", 0, false);

    // Wake
    const json& wake = reader.member(root, "", "wake");
    figures.wake.enable_settle_s = reader.at_least(wake, "wake", "enable_settle_s", 0, false);

    // Level steps and windows, lane only
    if (root.contains("eye")) {
        const json& eye = root["eye"];
        EyeSteps steps;
        steps.step_dt_s = reader.at_least(eye, "eye", "step_dt_s", 0, true);
        steps.far_step_msb_rise_v = reader.vector(reader.member(eye, "eye", "far_step_msb_rise_v"), "eye.far_step_msb_rise_v");
        steps.far_step_msb_fall_v = reader.vector(reader.member(eye, "eye", "far_step_msb_fall_v"), "eye.far_step_msb_fall_v");
        steps.far_step_lsb_rise_v = reader.vector(reader.member(eye, "eye", "far_step_lsb_rise_v"), "eye.far_step_lsb_rise_v");
        steps.far_step_lsb_fall_v = reader.vector(reader.member(eye, "eye", "far_step_lsb_fall_v"), "eye.far_step_lsb_fall_v");
        steps.window_delay_msb_s = reader.fixed<8>(eye, "eye", "window_delay_msb_s");
        steps.window_delay_lsb_s = reader.fixed<8>(eye, "eye", "window_delay_lsb_s");
        figures.eye = steps;
    }
    return figures;
}

nlohmann::ordered_json figures_to_json(const BlockFigures& figures) {
    using json = nlohmann::ordered_json;
    json root;
    root["source"] = figures.source;
    root["corner"] = figures.corner;
    root["word_clock_s"] = figures.word_clock_s;

    const LevelTables& levels = figures.levels;
    root["levels"] = {
        {"near_msb_sweep", table_json(levels.near_msb_sweep)},
        {"near_lsb_sweep", table_json(levels.near_lsb_sweep)},
        {"common_msb_sweep", table_json(levels.common_msb_sweep)},
        {"common_lsb_sweep", table_json(levels.common_lsb_sweep)},
        {"far_msb_sweep", table_json(levels.far_msb_sweep)},
        {"far_lsb_sweep", table_json(levels.far_lsb_sweep)},
    };
    root["taps"] = {{"outer_v", figures.taps.outer_v},
                    {"inner_v", figures.taps.inner_v},
                    {"centre_v", figures.taps.centre_v}};
    root["lag"] = {{"immediate_fraction", figures.lag.immediate_fraction},
                   {"diff_tau_s", figures.lag.diff_tau_s},
                   {"common_kick_v_per_code", figures.lag.common_kick_v_per_code},
                   {"common_tau_s", figures.lag.common_tau_s},
                   {"settle_s", figures.lag.settle_s}};

    const Comparator& comparator = figures.comparator;
    json shifts = json::object();
    for (const char* key : tap_keys) {
        auto found = comparator.trip_shift_v.find(key);
        if (found == comparator.trip_shift_v.end())
            throw std::runtime_error(std::string("figures: comparator.trip_shift_v.") + key + " is missing");
        shifts[key] = {found->second[0], found->second[1]};
    }
    root["comparator"] = {
        {"offset_by_code_v", comparator.offset_by_code_v},
        {"trip_shift_v", shifts},
        {"trip_code", comparator.trip_code},
        {"common_mode_gain_per_v", comparator.common_mode_gain_per_v},
        {"settle_s", comparator.settle_s},
        {"noise_rms_v", comparator.noise_rms_v},
    };
    root["wake"] = {{"enable_settle_s", figures.wake.enable_settle_s}};

    if (figures.eye) {
        const EyeSteps& eye = *figures.eye;
        root["eye"] = {
            {"step_dt_s", eye.step_dt_s},
            {"far_step_msb_rise_v", eye.far_step_msb_rise_v},
            {"far_step_msb_fall_v", eye.far_step_msb_fall_v},
            {"far_step_lsb_rise_v", eye.far_step_lsb_rise_v},
            {"far_step_lsb_fall_v", eye.far_step_lsb_fall_v},
            {"window_delay_msb_s", eye.window_delay_msb_s},
            {"window_delay_lsb_s", eye.window_delay_lsb_s},
        };
    }

    return root;
}

std::string format_json(const nlohmann::ordered_json& value, int indent) {
    using json = nlohmann::ordered_json;
    const std::string inner(indent + 2, ' ');
    const std::string outer(indent, ' ');
    if (value.is_object()) {
        if (value.empty())
            return "{}";
        std::string text = "{\n";
        bool first = true;
        for (auto item = value.begin(); item != value.end(); ++item) {
            text += (first ? "" : ",\n") + inner + json(item.key()).dump() + ": " + format_json(item.value(), indent + 2);
            first = false;
        }
        return text + "\n" + outer + "}";
    }
    if (value.is_array()) {
        const bool flat = std::none_of(value.begin(), value.end(),
                                       [](const json& entry) { return entry.is_structured(); });
        if (flat)
            return value.dump();
        std::string text = "[\n";
        for (size_t i = 0; i < value.size(); ++i)
            text += (i == 0 ? "" : ",\n") + inner + format_json(value[i], indent + 2);
        return text + "\n" + outer + "]";
    }
    return value.dump();
}

void write_figures(const BlockFigures& figures, const std::string& path) {
    std::ofstream file(path);
    if (!file)
        throw std::runtime_error("figures file " + path + ": cannot be written");
    file << format_json(figures_to_json(figures)) << "\n";
    if (!file)
        throw std::runtime_error("figures file " + path + ": write failed");
}

}  // namespace ribtx4::model
