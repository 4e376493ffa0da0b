// Verilated tx_logic
#pragma once

#include <cstdint>
#include <memory>
#include <string>

namespace ribtx4::model {

struct LogicInputs {
    bool reset_n = false;
    bool link_en = false;
    bool prbs_en = false;
    std::uint32_t data = 0;
    bool comp_out = false;
};

struct LogicOutputs {
    bool word_clock = false;
    std::uint8_t msb = 0;
    std::uint8_t lsb = 0;
    bool driver_en = false;
    int trim_m = 0;
    int trim_l = 0;
    bool comp_en = false;
    bool comp_sel = false;
    bool comp_neg = false;
    bool comp_swap = false;
    bool comp_short = false;
    int comp_trim = 0;
    bool comp_clk = false;
    bool trained = false;
    bool cal_timeout = false;
    bool trim_timeout = false;
    bool range_error = false;
    bool swap_error = false;
    int state = 0;
};

struct LogicParameters {
    int wait_code = 0;
    int wait_comparator = 0;
    int wait_settle = 0;
    int wait_wake = 0;
};

// Sequencer states in their RTL encoding
enum class SequencerState { off = 0, settle, comp_cal, level_trim, trained, idle, wake, fault };
std::string state_name(int state);

class Logic {
public:
    static std::unique_ptr<Logic> make(std::uint64_t seed);
    virtual ~Logic() = default;

    // One ck250 level with the inputs given, evaluated
    virtual void evaluate(bool ck250, const LogicInputs& inputs) = 0;
    virtual LogicOutputs outputs() const = 0;
    virtual LogicParameters parameters() const = 0;

    // Upsets one bit of the held code word: 0-4 trim_m, 5-9 trim_l, 10-14
    // comp_trim, 15 the valid bit, 16-21 the check bits
    static constexpr int held_word_bits = 22;
    virtual void flip_held_code_bit(int bit) = 0;

    // Held code word by Hamming position (overall parity at 0, valid bit at 21)
    virtual std::uint32_t held_word() const = 0;
};

}  // namespace ribtx4::model
