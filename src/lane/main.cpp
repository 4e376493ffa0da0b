// ribtx4 lane program
#include <iostream>
#include <string>

#include "lane/lane.hpp"
#include "lane/train.hpp"
#include "measure/measure.hpp"

using namespace ribtx4;

namespace {

void print_levels(const std::string& label, const StaticLevels& levels)
{
    std::cout << label << ": far-end levels (mV)";
    for (double level : levels.far_v)
        std::cout << " " << 1e3 * level;
    std::cout << "\n";
}

int usage()
{
    std::cerr << "usage: ribtx4 train|lane (run by signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR)\n";
    return 2;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2)
        return usage();
    const std::string mode = argv[1];
    if (mode != "train" && mode != "lane")
        return usage();

    std::cout << std::unitbuf;
    try {
        const Corner corner = corner_from_environment();
        std::cout << "ribtx4 " << mode << ": corner " << corner.name
                  << (corner.seed.empty() ? std::string() : ", mismatch sample " + corner.seed) << "\n";
        Simulator simulator(corner);
        Trainer trainer(simulator, corner);
        const TrainResult trained = trainer.train();
        const Codes& codes = trained.codes;
        std::cout << "code_msb = " << codes.msb << "\n"
                  << "code_lsb = " << codes.lsb << "\n"
                  << "code_comparator = " << codes.comparator << "\n"
                  << "calibration_bracketed = " << (trained.calibration_bracketed ? 1 : 0) << "\n"
                  << "search_range_errors = " << trained.range_errors << "\n";

        std::cout << mode << ": static levels at the trained codes\n";
        const StaticLevels levels = trainer.levels(codes, "trained");
        print_levels(mode, levels);

        if (mode == "train") {
            std::cout << "train: static levels at code 16\n";
            Codes untrimmed = codes;
            untrimmed.msb = untrimmed.lsb = 16;
            const StaticLevels raw = trainer.levels(untrimmed, "untrimmed");
            print_levels("train untrimmed", raw);
            std::cout << "far_swing_mvppd = " << 1e3 * (levels.far_v[3] - levels.far_v[0]) << "\n"
                      << "near_swing_mvppd = " << 1e3 * (levels.near_v[3] - levels.near_v[0]) << "\n"
                      << "rlm = " << level_mismatch_ratio(levels.far_v) << "\n"
                      << "rlm_untrimmed = " << level_mismatch_ratio(raw.far_v) << "\n"
                      << "train_simulations = " << simulator.runs() << "\n";
            return 0;
        }

        const LaneFigures figures = run_lane(simulator, corner, codes, levels.far_v);
        std::cout << "bit_errors = " << figures.bit_errors << "\n"
                  << "bits_compared = " << figures.bits_compared << "\n"
                  << "eye_height_mv = " << figures.eye_height_mv << "\n"
                  << "eye_width_ui = " << figures.eye_width_ui << "\n"
                  << "vcm_min_v = " << figures.vcm_min_v << "\n"
                  << "vcm_max_v = " << figures.vcm_max_v << "\n"
                  << "energy_pj_per_bit = " << figures.energy_pj_per_bit << "\n"
                  << "cpu_seconds_per_bit = " << figures.cpu_seconds_per_bit << "\n";
        return 0;
    } catch (const std::exception& failure) {
        std::cerr << "ribtx4 " << mode << " failed: " << failure.what() << "\n";
        return 1;
    }
}
