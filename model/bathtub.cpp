// Bathtub of the model
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "measure/measure.hpp"
#include "measure/trace.hpp"
#include "model/model.hpp"

namespace fs = std::filesystem;
using namespace ribtx4;

namespace {

// Two periods of the symbol sequence, so that the second sees a settled history
constexpr int prbs7_period_symbols = 127;
constexpr int symbols_sent = 2 * prbs7_period_symbols;
constexpr double reference_ber = 1e-12;

struct TrainedCodes {
    int msb = 0;
    int lsb = 0;
};

std::vector<std::string> split_csv(const std::string& line) {
    std::vector<std::string> fields;
    std::stringstream stream(line);
    for (std::string field; std::getline(stream, field, ',');)
        fields.push_back(field);
    return fields;
}

// Codes held by the logic at the last row of the model's training trace
TrainedCodes trained_codes(const fs::path& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path.string() + " cannot be opened");
    std::string header;
    std::getline(file, header);
    std::string last;
    for (std::string line; std::getline(file, line);)
        if (!line.empty())
            last = line;

    const std::vector<std::string> names = split_csv(header);
    const std::vector<std::string> values = split_csv(last);
    const auto field = [&](const std::string& name) {
        for (size_t column = 0; column < names.size(); ++column)
            if (names[column] == name && column < values.size())
                return values[column];
        throw std::runtime_error(path.string() + " has no column " + name + " in its last row");
    };
    if (field("state") != "TRAINED")
        throw std::runtime_error(path.string() + " ends in " + field("state") +
                                 ", so the logic holds no trained codes");
    return {std::stoi(field("trim_m")), std::stoi(field("trim_l"))};
}

const char* eye_name(int eye) {
    static const char* const names[] = {"bottom", "middle", "top"};
    return names[eye];
}

}  // namespace

int main(int argc, char** argv) {
    std::cout << std::unitbuf;
    if (argc != 3) {
        std::cerr << "usage: ribtx4_bathtub RUN_FOLDER OUTPUT (RUN_FOLDER: a corner's folder of bench lane, "
                     "with figures.json and training.csv)\n";
        return 2;
    }
    const fs::path folder = argv[1];
    const fs::path output = argv[2];

    try {
        // Figures and codes of the run
        const model::BlockFigures figures = model::read_figures((folder / "figures.json").string());
        if (!figures.eye)
            throw std::runtime_error((folder / "figures.json").string() +
                                     " has no eye part; bench train writes none, so give a folder of bench lane");
        std::cout << "bathtub: figures of " << figures.source << "\n";
        const TrainedCodes codes = trained_codes(folder / "training.csv");
        std::cout << "bathtub: trained codes " << codes.msb << " and " << codes.lsb << " from training.csv\n";

        // Sweep the sampling phase
        const std::vector<int> levels = prbs7_symbols(symbols_sent);
        std::cout << "bathtub: " << levels.size() << " PRBS7 symbols, slicer noise "
                  << 1e3 * model::assumed_noise_rms_v << " mV rms, random jitter "
                  << 1e12 * model::assumed_jitter_rms_s << " ps rms\n";
        const model::Bathtub tub =
            model::bathtub(figures, codes.msb, codes.lsb, levels, model::far_latency_s(figures),
                           model::assumed_noise_rms_v, model::assumed_jitter_rms_s);
        const model::BathtubPoint* centre = nullptr;
        for (const auto& point : tub.points)
            if (point.phase_ui == 0)
                centre = &point;
        if (!centre)
            throw std::logic_error("the bathtub has no point at its best phase");
        std::cout << "bathtub: " << tub.points.size() << " phases from " << tub.points.front().phase_ui << " to "
                  << tub.points.back().phase_ui << " UI around the best phase, " << tub.best_phase_ui << " UI\n";

        // Write the curve
        if (output.has_parent_path())
            fs::create_directories(output.parent_path());
        std::ofstream data(output);
        if (!data)
            throw std::runtime_error(output.string() + " cannot be written");
        data << "# bathtub at " << figures.corner << ", model on the figures of " << figures.source << "\n"
             << "# assumed: slicer noise " << 1e3 * tub.noise_rms_v << " mV rms, random jitter "
             << 1e12 * tub.random_jitter_s << " ps rms\n"
             << "# codes " << codes.msb << " and " << codes.lsb << ", " << levels.size()
             << " PRBS7 symbols, phase from the best phase " << tub.best_phase_ui << " UI\n"
             << "# phase_ui log10_ber log10_ber_bottom log10_ber_middle log10_ber_top\n";
        for (const auto& point : tub.points)
            data << point.phase_ui << " " << point.log10_ber << " " << point.eye_log10_ber[0] << " "
                 << point.eye_log10_ber[1] << " " << point.eye_log10_ber[2] << "\n";
        if (!data)
            throw std::runtime_error(output.string() + " could not be written whole");
        std::cout << "bathtub: curve written to " << output.string() << "\n";

        std::cout << "bathtub_log10_ber_centre = " << centre->log10_ber << "\n"
                  << "bathtub_worst_eye = " << eye_name(centre->worst_eye) << "\n"
                  << "bathtub_width_ui_1e-12 = " << model::bathtub_width_ui(tub, reference_ber) << "\n"
                  << "noise_rms_mv_assumed = " << 1e3 * tub.noise_rms_v << "\n"
                  << "random_jitter_ps_assumed = " << 1e12 * tub.random_jitter_s << "\n";
        return 0;
    } catch (const std::exception& failure) {
        std::cerr << "ribtx4_bathtub failed: " << failure.what() << "\n";
        return 1;
    }
}
