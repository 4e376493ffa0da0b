// Verilated tx_logic
#include "model/logic.hpp"

#include <array>
#include <stdexcept>

#include <verilated.h>

#include "Vtx_logic.h"
#include "Vtx_logic___024root.h"

namespace ribtx4::model {

std::string state_name(int state) {
    static const std::array<const char*, 8> names = {"OFF",     "SETTLE", "COMP_CAL", "LEVEL_TRIM",
                                                     "TRAINED", "IDLE",   "WAKE",     "FAULT"};
    if (state < 0 || state >= static_cast<int>(names.size()))
        return "state " + std::to_string(state);
    return names[state];
}

namespace {

template <class Model, class Root>
class VerilatedLogic : public Logic {
public:
    // Flip-flops power up at random (fixed seed), so only the reset sets them
    explicit VerilatedLogic(std::uint64_t seed) {
        context_.randReset(2);
        context_.randSeed(static_cast<int>(seed % 1000003) + 1);
        model_ = std::make_unique<Model>(&context_, "tx_logic");
    }
    ~VerilatedLogic() override { model_->final(); }

    void evaluate(bool ck250, const LogicInputs& inputs) override {
        model_->rst_n = inputs.reset_n;
        model_->link_en = inputs.link_en;
        model_->prbs_en = inputs.prbs_en;
        model_->data = inputs.data;
        model_->comp_out = inputs.comp_out;
        model_->ck250 = ck250;
        model_->eval();
    }

    LogicOutputs outputs() const override {
        LogicOutputs out;
        out.word_clock = model_->word_clock;
        out.msb = model_->msb;
        out.lsb = model_->lsb;
        out.driver_en = model_->driver_en;
        out.trim_m = model_->trim_m;
        out.trim_l = model_->trim_l;
        out.comp_en = model_->comp_en;
        out.comp_sel = model_->comp_sel;
        out.comp_neg = model_->comp_neg;
        out.comp_swap = model_->comp_swap;
        out.comp_short = model_->comp_short;
        out.comp_trim = model_->comp_trim;
        out.comp_clk = model_->comp_clk;
        out.trained = model_->trained;
        out.cal_timeout = model_->cal_timeout;
        out.trim_timeout = model_->trim_timeout;
        out.range_error = model_->range_error;
        out.swap_error = model_->swap_error;
        out.state = model_->state;
        return out;
    }

    LogicParameters parameters() const override {
        return {static_cast<int>(Root::tx_logic__DOT__WAIT_CODE), static_cast<int>(Root::tx_logic__DOT__WAIT_COMPARATOR),
                static_cast<int>(Root::tx_logic__DOT__WAIT_SETTLE), static_cast<int>(Root::tx_logic__DOT__WAIT_WAKE)};
    }

    // Data bits sit at the Hamming positions that are not powers of two, the
    // check bits at 1, 2, 4, 8 and 16, and the overall parity at 0.
    void flip_held_code_bit(int bit) override {
        static const std::array<int, held_word_bits> positions = {3,  5,  6,  7,  9,  10, 11, 12, 13, 14, 15,
                                                                  17, 18, 19, 20, 21, 1,  2,  4,  8,  16, 0};
        if (bit < 0 || bit >= held_word_bits)
            throw std::out_of_range("held code bit " + std::to_string(bit) + " outside 0 to " +
                                    std::to_string(held_word_bits - 1));
        model_->rootp->tx_logic__DOT__regs__DOT__word ^= 1u << positions[bit];
    }

    std::uint32_t held_word() const override { return model_->rootp->tx_logic__DOT__regs__DOT__word; }

private:
    VerilatedContext context_;
    std::unique_ptr<Model> model_;
};

}  // namespace

std::unique_ptr<Logic> Logic::make(std::uint64_t seed) {
    return std::make_unique<VerilatedLogic<Vtx_logic, Vtx_logic___024root>>(seed);
}

}  // namespace ribtx4::model
