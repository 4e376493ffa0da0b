// Transmitter model
#include "model/transmitter.hpp"

#include <cmath>
#include <sstream>
#include <stdexcept>

namespace ribtx4::model {

namespace {

std::string nanoseconds(double seconds) {
    std::ostringstream text;
    text.precision(3);
    text << seconds * 1e9 << " ns";
    return text.str();
}

std::string wait_flag(const std::string& what, double settle_s, const std::string& wait_name, int wait,
                      double word_clock_s) {
    return what + " " + nanoseconds(settle_s) + " exceeds " + wait_name + " = " + std::to_string(wait) +
           " word clocks (" + nanoseconds(wait * word_clock_s) + ")";
}

int held_symbol(const LogicOutputs& outputs) {
    return 2 * (outputs.msb & 1) + (outputs.lsb & 1);
}

bool holds_one_symbol(const LogicOutputs& outputs) {
    return (outputs.msb == 0 || outputs.msb == 0xff) && (outputs.lsb == 0 || outputs.lsb == 0xff);
}

}  // namespace

Transmitter::Transmitter(const BlockFigures& figures, const TransmitterOptions& options)
    : figures_(figures), options_(options), logic_(Logic::make(options.seed)), lag_(figures.lag),
      random_(options.seed) {
    parameters_ = logic_->parameters();
    if (std::fabs(figures_.word_clock_s - 2 * ck250_period_s) > 1e-12)
        throw std::runtime_error("figures give a word clock of " + nanoseconds(figures_.word_clock_s) +
                                 ", the logic runs at 8 ns");

    // Flags of the figures against the logic's waits
    for (const std::string& row : non_monotonic_rows(figures_.levels))
        figure_flags_.push_back("level table not monotonic in its code: " + row);
    const double word_clock_s = figures_.word_clock_s;
    if (!wait_covers(figures_.lag.settle_s, parameters_.wait_code, word_clock_s))
        figure_flags_.push_back(
            wait_flag("code-step settling", figures_.lag.settle_s, "W", parameters_.wait_code, word_clock_s));
    if (!wait_covers(figures_.comparator.settle_s, parameters_.wait_comparator, word_clock_s))
        figure_flags_.push_back(wait_flag("comparator settling", figures_.comparator.settle_s, "Wc",
                                          parameters_.wait_comparator, word_clock_s));
    if (!wait_covers(figures_.wake.enable_settle_s, parameters_.wait_wake, word_clock_s))
        figure_flags_.push_back(wait_flag("enable settling", figures_.wake.enable_settle_s, "the wake wait",
                                          parameters_.wait_wake, word_clock_s));

    logic_->evaluate(false, inputs_);
    outputs_ = logic_->outputs();
}

void Transmitter::reset(int word_clocks) {
    inputs_.reset_n = false;
    for (int i = 0; i < 2 * word_clocks; ++i)
        clock_cycle(i % 2);
    inputs_.reset_n = true;
    word_clock_ = 0;
}

void Transmitter::step() {
    decided_this_word_clock_ = false;
    clock_cycle(0);
    clock_cycle(1);
    ++word_clock_;
    if (trace_)
        write_trace_row();
}

void Transmitter::clock_cycle(int half) {
    // Falling edge: nothing registered changes, but an asynchronous reset may
    time_s_ += ck250_period_s / 2;
    lag_.advance(ck250_period_s / 2);
    logic_->evaluate(false, inputs_);
    LogicOutputs before = outputs_;
    outputs_ = logic_->outputs();
    follow_outputs(before, outputs_);

    // Rising edge
    // comp_out takes each decision decision_delay_s after the comparator's
    // clock edge, and the synchroniser sees it from the first edge after that.
    time_s_ += ck250_period_s / 2;
    lag_.advance(ck250_period_s / 2);
    while (!pending_decisions_.empty() && pending_decisions_.front().first < time_s_ - 1e-15) {
        inputs_.comp_out = pending_decisions_.front().second != 0;
        pending_decisions_.erase(pending_decisions_.begin());
    }
    logic_->evaluate(true, inputs_);
    before = outputs_;
    outputs_ = logic_->outputs();
    follow_outputs(before, outputs_);
    cycles_[half] = outputs_;
}

void Transmitter::follow_outputs(const LogicOutputs& before, const LogicOutputs& after) {
    // Driver enable and codes
    if (after.driver_en && !before.driver_en) {
        enabled_at_s_ = time_s_;
        lag_.clear();
    } else if (!after.driver_en) {
        enabled_at_s_ = -1;
        lag_.clear();
    } else if (after.trim_m != before.trim_m || after.trim_l != before.trim_l) {
        lag_.change_codes(figures_.levels, before.trim_m, before.trim_l, after.trim_m, after.trim_l);
    }

    // Comparator setting
    ComparatorSetting setting;
    setting.enable = after.comp_en;
    setting.select_inner = after.comp_sel;
    setting.negative = after.comp_neg;
    setting.swap = after.comp_swap;
    setting.shorted = after.comp_short;
    setting.symbol = held_symbol(after);
    if (setting != requested_) {
        requested_ = setting;
        requested_at_s_ = time_s_;
    }

    if (after.comp_clk && !before.comp_clk)
        decide();
}

double Transmitter::pad_level_v(int symbol) const {
    // The enable transient is not modelled in shape: until it has settled the pads read as off.
    if (enabled_at_s_ < 0 || time_s_ - enabled_at_s_ < figures_.wake.enable_settle_s)
        return 0;
    return near_level(figures_.levels, symbol, outputs_.trim_m, outputs_.trim_l) - lag_.pending_level_v(symbol);
}

double Transmitter::common_mode_error_v(int symbol) const {
    if (enabled_at_s_ < 0 || time_s_ - enabled_at_s_ < figures_.wake.enable_settle_s)
        return 0;
    return near_common_mode(figures_.levels, symbol, outputs_.trim_m, outputs_.trim_l) - figures_.taps.centre_v +
           lag_.common_mode_departure_v();
}

void Transmitter::decide() {
    // Settle the comparator's inputs
    // A decision sooner than settle_s after a change of the comparator's setting
    // or of the held symbol still sees the setting from before the change.
    if (requested_ != settled_ && time_s_ - requested_at_s_ >= figures_.comparator.settle_s)
        settled_ = requested_;
    const ComparatorSetting& setting = settled_;
    const Comparator& comparator = figures_.comparator;
    const int sigma = options_.swap_ignored ? 1 : swap_sign(setting.swap);
    const int trim = outputs_.comp_trim;

    // Input and trip point of the decision
    double input_v = 0;
    double trip_v = sigma * comparator.offset_by_code_v.at(trim);
    if (!setting.shorted) {
        if (setting.enable) {
            input_v = comparator_input(pad_level_v(setting.symbol), common_mode_error_v(setting.symbol),
                                       comparator.common_mode_gain_per_v, reference_sign(setting.negative),
                                       reference_voltage(figures_.taps, setting.select_inner));
            held_input_v_ = input_v;
            if (!holds_one_symbol(outputs_))
                ++moving_pattern_decisions_;
        } else {
            input_v = held_input_v_;
        }
        trip_v = trip_offset(comparator, tap_key(setting.select_inner, setting.negative), sigma, trim);
    }

    // Decide with noise
    const double noise_v = options_.noise_rms_v > 0 ? options_.noise_rms_v * noise_(random_) : 0;
    last_decision_ = comparator_decision(input_v, trip_v, sigma, noise_v);
    last_input_v_ = input_v;
    decided_this_word_clock_ = true;
    decisions_.push_back({word_clock_, last_decision_, input_v, trim, setting.shorted});
    pending_decisions_.push_back({time_s_ + options_.decision_delay_s, last_decision_});
}

std::vector<std::string> Transmitter::model_flags() const {
    std::vector<std::string> flags = figure_flags_;
    if (moving_pattern_decisions_ > 0)
        flags.push_back(std::to_string(moving_pattern_decisions_) +
                        " comparisons taken while the data path did not hold one symbol");
    return flags;
}

void Transmitter::trace_to(const std::string& path) {
    trace_ = std::make_unique<std::ofstream>(path);
    if (!*trace_)
        throw std::runtime_error("cannot write the training trace " + path);
    *trace_ << "word_clock,state,driver_en,trim_m,trim_l,comp_trim,comp_en,comp_sel,comp_neg,comp_swap,"
               "comp_short,comp_clk,decision,level_seen_mv,symbol,trained,cal_timeout,trim_timeout,range_error,"
               "swap_error\n";
}

void Transmitter::write_trace_row() {
    const LogicOutputs& out = outputs_;
    const bool clocked = cycles_[0].comp_clk || cycles_[1].comp_clk;
    *trace_ << word_clock_ << ',' << state_name(out.state) << ',' << out.driver_en << ',' << out.trim_m << ','
            << out.trim_l << ',' << out.comp_trim << ',' << out.comp_en << ',' << out.comp_sel << ','
            << out.comp_neg << ',' << out.comp_swap << ',' << out.comp_short << ',' << clocked << ',';
    if (decided_this_word_clock_)
        *trace_ << last_decision_ << ',' << 1e3 * last_input_v_;
    else
        *trace_ << ',';
    *trace_ << ',' << held_symbol(out) << ',' << out.trained << ',' << out.cal_timeout << ','
            << out.trim_timeout << ',' << out.range_error << ',' << out.swap_error << '\n';
}

}  // namespace ribtx4::model
