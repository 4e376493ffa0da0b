// Transmitter model: Verilated logic around the analog equations
#pragma once

#include <array>
#include <cstdint>
#include <fstream>
#include <memory>
#include <random>
#include <string>
#include <utility>
#include <vector>

#include "model/analog.hpp"
#include "model/figures.hpp"
#include "model/logic.hpp"

namespace ribtx4::model {

struct TransmitterOptions {
    std::uint64_t seed = 1;
    double noise_rms_v = 0;
    bool swap_ignored = false;     // a comparator whose swap does nothing, for the logic bench
    double decision_delay_s = 0;   // comparator clock to comp_out
};

struct Decision {
    long word_clock = 0;
    int value = 0;
    double input_v = 0;  // x as the comparator saw it
    int trim = 0;        // comparator trim code
    bool shorted = false;
};

class Transmitter {
public:
    static constexpr double ck250_period_s = 4e-9;

    Transmitter(const BlockFigures& figures, const TransmitterOptions& options);

    // rst_n low for word_clocks, released half a ck250 period before a rising edge
    void reset(int word_clocks = 2);
    void set_link_en(bool level) { inputs_.link_en = level; }
    void set_prbs_en(bool level) { inputs_.prbs_en = level; }
    void set_data(std::uint32_t word) { inputs_.data = word; }

    // One word clock: two ck250 cycles
    void step();

    long word_clock() const { return word_clock_; }
    const LogicOutputs& outputs() const { return outputs_; }
    const std::array<LogicOutputs, 2>& cycles() const { return cycles_; }
    const LogicParameters& parameters() const { return parameters_; }
    const std::vector<Decision>& decisions() const { return decisions_; }

    // Model flags: the figures' own, then any raised while stepping
    std::vector<std::string> model_flags() const;

    void flip_held_code_bit(int bit) { logic_->flip_held_code_bit(bit); }
    std::uint32_t held_word() const { return logic_->held_word(); }
    void trace_to(const std::string& path);

private:
    void clock_cycle(int half);
    void follow_outputs(const LogicOutputs& before, const LogicOutputs& after);
    double pad_level_v(int symbol) const;
    double common_mode_error_v(int symbol) const;
    void decide();
    void write_trace_row();

    BlockFigures figures_;
    TransmitterOptions options_;
    std::unique_ptr<Logic> logic_;
    LogicParameters parameters_;
    LogicInputs inputs_;
    LogicOutputs outputs_;
    std::array<LogicOutputs, 2> cycles_{};

    double time_s_ = 0;
    long word_clock_ = 0;
    CodeLag lag_;
    double enabled_at_s_ = -1;  // negative while the driver is off

    // Settings reach the comparator's devices only settle_s after they change
    ComparatorSetting requested_;
    ComparatorSetting settled_;
    double requested_at_s_ = 0;
    double held_input_v_ = 0;

    std::mt19937_64 random_;
    std::normal_distribution<double> noise_{0.0, 1.0};
    std::vector<Decision> decisions_;
    std::vector<std::pair<double, int>> pending_decisions_;  // comp_out changes: time, value
    int last_decision_ = 0;
    double last_input_v_ = 0;
    bool decided_this_word_clock_ = false;

    std::vector<std::string> figure_flags_;
    long moving_pattern_decisions_ = 0;
    std::unique_ptr<std::ofstream> trace_;
};

}  // namespace ribtx4::model
