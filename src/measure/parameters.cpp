// SPICE parameter files
#include "measure/parameters.hpp"

#include <cctype>
#include <cstdlib>
#include <fstream>
#include <optional>
#include <sstream>
#include <stdexcept>

namespace ribtx4 {

namespace {

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

double scaled_number(const std::string& text, const std::string& where)
{
    const char* start = text.c_str();
    char* end = nullptr;
    const double value = std::strtod(start, &end);
    if (end == start)
        throw std::runtime_error(where + ": '" + text + "' is not a number");
    const std::string suffix = lower(end);
    if (suffix.empty())
        return value;
    if (suffix == "meg")
        return value * 1e6;
    if (suffix.size() == 1) {
        switch (suffix[0]) {
        case 'f': return value * 1e-15;
        case 'p': return value * 1e-12;
        case 'n': return value * 1e-9;
        case 'u': return value * 1e-6;
        case 'm': return value * 1e-3;
        case 'k': return value * 1e3;
        case 'g': return value * 1e9;
        default: break;
        }
    }
    throw std::runtime_error(where + ": '" + text + "' has an unknown scale");
}

}  // namespace

double read_spice_parameter(const std::string& path, const std::string& name)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read the parameter file " + path);

    // Find the one line that sets the name
    std::optional<double> found;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        std::istringstream words(line);
        std::string keyword, key, equals, value, rest;
        words >> keyword;
        if (lower(keyword) != ".param")
            continue;
        words >> key >> equals >> value;
        if (lower(key) != lower(name))
            continue;
        const std::string where = path + ":" + std::to_string(line_number);
        if (equals != "=" || value.empty() || (words >> rest))
            throw std::runtime_error(where + ": expected '.param " + name + " = VALUE'");
        if (found)
            throw std::runtime_error(where + ": " + name + " is set twice");
        found = scaled_number(value, where);
    }
    if (!found)
        throw std::runtime_error(path + " does not set " + name);
    return *found;
}

}  // namespace ribtx4
