// Analog equations of the model
#include "model/analog.hpp"

#include <cmath>
#include <stdexcept>

namespace ribtx4::model {

namespace {

void check_code(int code) {
    if (code < 0 || code >= code_count)
        throw std::out_of_range("driver code " + std::to_string(code) + " outside 0 to 31");
}

void check_symbol(int symbol) {
    if (symbol < 0 || symbol >= symbol_count)
        throw std::out_of_range("symbol " + std::to_string(symbol) + " outside 0 to 3");
}

bool strictly_monotonic(const std::array<double, code_count>& row) {
    bool rising = true;
    bool falling = true;
    for (int k = 1; k < code_count; ++k) {
        rising = rising && row[k] > row[k - 1];
        falling = falling && row[k] < row[k - 1];
    }
    return rising || falling;
}

}  // namespace

double combine_sweeps(const CodeTable& msb_sweep, const CodeTable& lsb_sweep, int symbol, int code_msb,
                      int code_lsb) {
    check_symbol(symbol);
    check_code(code_msb);
    check_code(code_lsb);
    return msb_sweep[symbol][code_msb] + lsb_sweep[symbol][code_lsb] - msb_sweep[symbol][middle_code];
}

double near_level(const LevelTables& levels, int symbol, int code_msb, int code_lsb) {
    return combine_sweeps(levels.near_msb_sweep, levels.near_lsb_sweep, symbol, code_msb, code_lsb);
}

double near_common_mode(const LevelTables& levels, int symbol, int code_msb, int code_lsb) {
    return combine_sweeps(levels.common_msb_sweep, levels.common_lsb_sweep, symbol, code_msb, code_lsb);
}

double far_level(const LevelTables& levels, int symbol, int code_msb, int code_lsb) {
    return combine_sweeps(levels.far_msb_sweep, levels.far_lsb_sweep, symbol, code_msb, code_lsb);
}

std::array<double, 4> far_levels(const LevelTables& levels, int code_msb, int code_lsb) {
    std::array<double, 4> result{};
    for (int s = 0; s < symbol_count; ++s)
        result[s] = far_level(levels, s, code_msb, code_lsb);
    return result;
}

std::vector<std::string> non_monotonic_rows(const LevelTables& levels) {
    const std::array<std::pair<const char*, const CodeTable*>, 4> tables = {{
        {"near_msb_sweep", &levels.near_msb_sweep},
        {"near_lsb_sweep", &levels.near_lsb_sweep},
        {"far_msb_sweep", &levels.far_msb_sweep},
        {"far_lsb_sweep", &levels.far_lsb_sweep},
    }};
    std::vector<std::string> rows;
    for (const auto& [name, table] : tables)
        for (int s = 0; s < symbol_count; ++s)
            if (!strictly_monotonic((*table)[s]))
                rows.push_back(std::string(name) + " symbol " + std::to_string(s));
    return rows;
}

bool ComparatorSetting::operator==(const ComparatorSetting& other) const {
    return enable == other.enable && select_inner == other.select_inner && negative == other.negative &&
           swap == other.swap && shorted == other.shorted && symbol == other.symbol;
}

const char* tap_key(bool select_inner, bool negative) {
    if (select_inner)
        return negative ? "inner_neg" : "inner";
    return negative ? "outer_neg" : "outer";
}

double reference_voltage(const Taps& taps, bool select_inner) {
    return select_inner ? taps.inner_v : taps.outer_v;
}

int swap_sign(bool swap) { return swap ? -1 : 1; }

int reference_sign(bool negative) { return negative ? -1 : 1; }

double comparator_input(double pad_v, double common_mode_error_v, double common_mode_gain_per_v, int rho,
                        double reference_v) {
    return pad_v * (1 + common_mode_gain_per_v * common_mode_error_v) - rho * reference_v;
}

double trip_offset(const Comparator& comparator, const std::string& tap, int sigma, int trim_code) {
    check_code(trim_code);
    auto shift = comparator.trip_shift_v.find(tap);
    if (shift == comparator.trip_shift_v.end())
        throw std::out_of_range("no trip shift for tap " + tap);
    return sigma * comparator.offset_by_code_v[trim_code] + shift->second[sigma > 0 ? 0 : 1];
}

int comparator_decision(double input_v, double trip_v, int sigma, double noise_v) {
    return sigma * (input_v - trip_v) + noise_v > 0 ? 1 : 0;
}

void CodeLag::change_codes(const LevelTables& levels, int old_msb, int old_lsb, int new_msb, int new_lsb) {
    const double lagging = 1 - lag_.immediate_fraction;
    for (int s = 0; s < symbol_count; ++s)
        pending_level_v_[s] +=
            lagging * (near_level(levels, s, new_msb, new_lsb) - near_level(levels, s, old_msb, old_lsb));
    common_mode_departure_v_ +=
        lag_.common_kick_v_per_code * common_code_step(new_msb - old_msb, new_lsb - old_lsb);
}

void CodeLag::advance(double seconds) {
    const double level_decay = std::exp(-seconds / lag_.diff_tau_s);
    for (double& pending : pending_level_v_)
        pending *= level_decay;
    common_mode_departure_v_ *= std::exp(-seconds / lag_.common_tau_s);
}

void CodeLag::clear() {
    pending_level_v_.fill(0);
    common_mode_departure_v_ = 0;
}

double CodeLag::common_code_step(int delta_msb, int delta_lsb) {
    return (2.0 * delta_msb + delta_lsb) / 3.0;
}

bool wait_covers(double settle_s, int wait_word_clocks, double word_clock_s) {
    return settle_s <= wait_word_clocks * word_clock_s;
}

}  // namespace ribtx4::model
