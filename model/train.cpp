// Training on the model
#include "model/model.hpp"
#include "model/transmitter.hpp"

namespace ribtx4::model {

namespace {

bool flagged(const LogicOutputs& outputs) {
    return outputs.cal_timeout || outputs.trim_timeout || outputs.range_error || outputs.swap_error;
}

bool in_trained(const LogicOutputs& outputs) {
    return outputs.trained && outputs.state == static_cast<int>(SequencerState::trained);
}

// Steps until TRAINED or a flag; returns the word clocks taken, or -1
int run_to_trained(Transmitter& transmitter, int limit_word_clocks) {
    for (int count = 1; count <= limit_word_clocks; ++count) {
        transmitter.step();
        if (in_trained(transmitter.outputs()))
            return count;
        if (flagged(transmitter.outputs()))
            return -1;
    }
    return -1;
}

}  // namespace

TrainingResult train(const BlockFigures& figures, const TrainingOptions& options) {
    TransmitterOptions setup;
    setup.seed = options.seed;
    setup.noise_rms_v = options.noise_rms_v.value_or(figures.comparator.noise_rms_v);
    setup.decision_delay_s = options.decision_delay_s;
    Transmitter transmitter(figures, setup);
    if (!options.trace_path.empty())
        transmitter.trace_to(options.trace_path);

    TrainingResult result;
    result.noise_rms_v = setup.noise_rms_v;
    result.wait_code = transmitter.parameters().wait_code;
    result.wait_comparator = transmitter.parameters().wait_comparator;
    result.wait_wake = transmitter.parameters().wait_wake;

    // Reset to trained
    transmitter.set_link_en(true);
    transmitter.reset();
    result.reset_to_trained_wclk = run_to_trained(transmitter, options.limit_word_clocks);
    result.trained = result.reset_to_trained_wclk > 0;
    const LogicOutputs& trained = transmitter.outputs();
    result.code_msb = trained.trim_m;
    result.code_lsb = trained.trim_l;
    result.code_comparator = trained.comp_trim;

    // Idle, then wake on the held codes
    if (result.trained) {
        transmitter.set_link_en(false);
        for (int i = 0; i < options.idle_word_clocks; ++i)
            transmitter.step();
        transmitter.set_link_en(true);
        result.idle_to_trained_wclk = run_to_trained(transmitter, options.limit_word_clocks);
    }

    // Flags left at the end
    const LogicOutputs& end = transmitter.outputs();
    result.final_state = state_name(end.state);
    result.cal_timeout = end.cal_timeout;
    result.trim_timeout = end.trim_timeout;
    result.range_error = end.range_error;
    result.swap_error = end.swap_error;
    if (end.cal_timeout)
        result.flag_reasons.push_back("cal_timeout");
    if (end.trim_timeout)
        result.flag_reasons.push_back("trim_timeout");
    if (end.range_error)
        result.flag_reasons.push_back("range_error");
    if (end.swap_error)
        result.flag_reasons.push_back("swap_error");
    const std::vector<std::string> model_flags = transmitter.model_flags();
    result.model_flags = static_cast<int>(model_flags.size());
    result.flag_reasons.insert(result.flag_reasons.end(), model_flags.begin(), model_flags.end());
    result.fault_flags =
        result.cal_timeout + result.trim_timeout + result.range_error + result.swap_error + result.model_flags;
    return result;
}

}  // namespace ribtx4::model
