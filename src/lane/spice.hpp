// ngspice runner
#pragma once

#include <map>
#include <string>

namespace ribtx4 {

// Conditions of one signoff run, from its environment
struct Corner {
    std::string name;
    std::string process;
    double vdd = 1.8;
    double temp = 27;
    std::string seed;
    std::string header;   // models, temperature and vdd for this corner and sample
    std::string netlist;  // the cells' subcircuits
    std::string folder;   // where decks, logs and raw files go
    std::string root;     // the project's root
};

Corner corner_from_environment();

// Runs decks in the corner's folder, one ngspice process a deck, one thread each.
class Simulator {
public:
    explicit Simulator(const Corner& corner) : corner_(corner) {}

    // Writes NAME.sp with the corner's header and netlist ahead of body, runs
    // it and returns the log. A failed run or an error line in the log
    // throws std::runtime_error.
    std::string run(const std::string& name, const std::string& body, bool raw = false);

    // Values of "name = number" lines in a log.
    static std::map<std::string, double> values(const std::string& log);
    static double value(const std::map<std::string, double>& values, const std::string& name);

    std::string raw_path(const std::string& name) const;
    double cpu_seconds() const { return cpu_seconds_; }
    int runs() const { return runs_; }

private:
    const Corner& corner_;
    double cpu_seconds_ = 0;
    int runs_ = 0;
};

}  // namespace ribtx4
