// ngspice runner
#include "lane/spice.hpp"

#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace ribtx4 {

namespace {

std::string environment(const char* name, bool required = true)
{
    const char* value = std::getenv(name);
    if (!value || !*value) {
        if (required)
            throw std::runtime_error(std::string("the environment has no ") + name + "; run this program from signoff");
        return "";
    }
    return value;
}

std::string read_text(const std::string& path)
{
    std::ifstream stream(path);
    if (!stream)
        throw std::runtime_error("cannot read " + path);
    std::stringstream text;
    text << stream.rdbuf();
    return text.str();
}

double child_cpu_seconds()
{
    rusage usage{};
    getrusage(RUSAGE_CHILDREN, &usage);
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

}  // namespace

Corner corner_from_environment()
{
    Corner corner;
    corner.name = environment("SIGNOFF_CORNER");
    corner.process = environment("SIGNOFF_PROCESS");
    corner.vdd = std::stod(environment("SIGNOFF_VDD"));
    corner.temp = std::stod(environment("SIGNOFF_TEMP"));
    corner.seed = environment("SIGNOFF_SEED", false);
    corner.header = environment("SIGNOFF_HEADER");
    corner.netlist = environment("SIGNOFF_NETLIST");
    corner.folder = environment("SIGNOFF_DIR");
    char folder[4096];
    if (!getcwd(folder, sizeof folder))
        throw std::runtime_error("cannot read the working folder");
    corner.root = folder;
    return corner;
}

std::string Simulator::raw_path(const std::string& name) const
{
    return corner_.folder + "/" + name + ".raw";
}

std::string Simulator::run(const std::string& name, const std::string& body, bool raw)
{
    const std::string deck = corner_.folder + "/" + name + ".sp";
    const std::string log = corner_.folder + "/" + name + ".log";
    {
        std::ofstream stream(deck);
        stream << "* ribtx4 " << name << " at " << corner_.name << "\n"
               << ".include \"" << corner_.header << "\"\n"
               << ".include \"" << corner_.netlist << "\"\n"
               << body << "\n.end\n";
        if (!stream)
            throw std::runtime_error("cannot write " + deck);
    }

    // Run ngspice with its own log, so that its lines never reach signoff's reading of this program
    std::string command = "cd '" + corner_.folder + "' && ngspice -b ";
    if (raw)
        command += "-r '" + raw_path(name) + "' ";
    command += "'" + deck + "' > '" + log + "' 2>&1";
    const double before = child_cpu_seconds();
    const int status = std::system(command.c_str());
    cpu_seconds_ += child_cpu_seconds() - before;
    ++runs_;

    const std::string text = read_text(log);
    if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw std::runtime_error("ngspice failed on " + name + ", see " + log);
    static const std::regex failure(
        R"((^|\n)\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|no such vector|Unable to open)");
    if (std::regex_search(text, failure))
        throw std::runtime_error("ngspice reported an error on " + name + ", see " + log);
    return text;
}

std::map<std::string, double> Simulator::values(const std::string& log)
{
    static const std::regex line(R"(^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9][0-9.]*(?:[eE][-+]?[0-9]+)?)\b)");
    std::map<std::string, double> found;
    std::istringstream stream(log);
    std::string text;
    std::smatch match;
    while (std::getline(stream, text))
        if (std::regex_search(text, match, line))
            found[match[1]] = std::stod(match[2]);
    return found;
}

double Simulator::value(const std::map<std::string, double>& values, const std::string& name)
{
    const auto found = values.find(name);
    if (found == values.end())
        throw std::runtime_error("the simulation printed no value of " + name);
    return found->second;
}

}  // namespace ribtx4
