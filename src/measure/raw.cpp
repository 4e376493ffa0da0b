// Raw-file reader
#include "measure/waveform.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <iterator>
#include <sstream>
#include <stdexcept>

namespace ribtx4 {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) {
        return "";
    }
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

std::vector<std::string> split_words(const std::string& text) {
    std::istringstream stream(text);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word) {
        words.push_back(word);
    }
    return words;
}

long parse_count(const std::string& text, const std::string& what, const std::string& path) {
    const std::string value = trim(text);
    char* end = nullptr;
    errno = 0;
    const long count = std::strtol(value.c_str(), &end, 10);
    if (value.empty() || errno != 0 || *end != '\0' || count < 0) {
        throw std::runtime_error(path + ": bad " + what + " '" + value + "'");
    }
    return count;
}

class Reader {
public:
    Reader(std::string data, std::string path) : data_(std::move(data)), path_(std::move(path)) {}

    std::vector<RawPlot> read_all() {
        std::vector<RawPlot> plots;
        skip_space();
        while (position_ < data_.size()) {
            plots.push_back(read_plot());
            skip_space();
        }
        if (plots.empty()) {
            fail("no plot in file");
        }
        return plots;
    }

private:
    [[noreturn]] void fail(const std::string& message) const {
        throw std::runtime_error(path_ + ": " + message + " (byte " + std::to_string(position_) + ")");
    }

    void skip_space() {
        while (position_ < data_.size() && std::isspace(static_cast<unsigned char>(data_[position_]))) {
            ++position_;
        }
    }

    std::string next_line() {
        if (position_ >= data_.size()) {
            fail("header ends early");
        }
        const auto end = data_.find('\n', position_);
        const auto stop = end == std::string::npos ? data_.size() : end;
        std::string line = data_.substr(position_, stop - position_);
        position_ = end == std::string::npos ? data_.size() : end + 1;
        if (!line.empty() && line.back() == '\r') {
            line.pop_back();
        }
        return line;
    }

    RawPlot read_plot() {
        RawPlot plot;
        long variable_count = -1;
        long point_count = -1;
        bool flags_seen = false;
        bool variables_seen = false;
        bool first_line = true;

        // Read the header up to the data keyword
        for (;;) {
            const std::string line = next_line();
            const auto colon = line.find(':');
            if (colon == std::string::npos) {
                fail("header line without a key: '" + line.substr(0, 40) + "'");
            }
            const std::string key = line.substr(0, colon);
            const std::string value = trim(line.substr(colon + 1));
            if (first_line && key != "Title") {
                fail("plot does not start with Title");
            }
            first_line = false;

            if (key == "Title") {
                plot.title = value;
            } else if (key == "Plotname") {
                plot.plot_name = value;
            } else if (key == "Flags") {
                read_flags(plot, value);
                flags_seen = true;
            } else if (key == "No. Variables") {
                variable_count = parse_count(value, "variable count", path_);
                if (variable_count == 0) {
                    fail("plot without variables");
                }
            } else if (key == "No. Points") {
                point_count = parse_count(value, "point count", path_);
            } else if (key == "Variables") {
                if (variable_count < 0) {
                    fail("variable list before the variable count");
                }
                read_variables(plot, variable_count);
                variables_seen = true;
            } else if (key == "Values" || key == "Binary") {
                if (!flags_seen || !variables_seen || point_count < 0 || plot.plot_name.empty()) {
                    fail("incomplete header before " + key);
                }
                if (key == "Values") {
                    read_ascii(plot, point_count);
                } else {
                    read_binary(plot, point_count);
                }
                return plot;
            } else if (key != "Date" && key != "Command" && key != "Option" && key != "Dimensions") {
                fail("unknown header key '" + key.substr(0, 40) + "'");
            }
        }
    }

    void read_flags(RawPlot& plot, const std::string& value) {
        bool kind_seen = false;
        for (const auto& flag : split_words(lower(value))) {
            if (flag == "real" || flag == "complex") {
                if (kind_seen) {
                    fail("two kinds in Flags");
                }
                plot.is_complex = flag == "complex";
                kind_seen = true;
            } else if (flag == "unpadded") {
                fail("unpadded plots are not supported");
            } else if (flag != "padded" && flag != "forward" && flag != "log") {
                fail("unknown flag '" + flag + "'");
            }
        }
        if (!kind_seen) {
            fail("Flags names neither real nor complex");
        }
    }

    void read_variables(RawPlot& plot, long count) {
        for (long index = 0; index < count; ++index) {
            const auto words = split_words(next_line());
            if (words.size() < 3 || words[0] != std::to_string(index)) {
                fail("bad variable line " + std::to_string(index));
            }
            plot.names.push_back(lower(words[1]));
        }
    }

    double parse_number(char terminator) {
        const char* begin = data_.c_str() + position_;
        char* end = nullptr;
        const double number = std::strtod(begin, &end);
        if (end == begin) {
            fail("expected a number");
        }
        position_ += static_cast<std::size_t>(end - begin);
        const bool at_end = position_ >= data_.size();
        const char next = at_end ? '\0' : data_[position_];
        if (terminator == ',') {
            if (next != ',') {
                fail("expected a comma in a complex value");
            }
            ++position_;
        } else if (at_end) {
            // ngspice ends every value with a newline, so a value at the end of the file was cut
            fail("value cut short at the end of the file");
        } else if (!std::isspace(static_cast<unsigned char>(next))) {
            fail("garbled number");
        }
        return number;
    }

    void read_ascii(RawPlot& plot, long point_count) {
        const std::size_t variables = plot.names.size();
        if (plot.is_complex) {
            plot.complex.assign(variables, std::vector<std::complex<double>>(point_count));
        } else {
            plot.real.assign(variables, std::vector<double>(point_count));
        }
        for (long point = 0; point < point_count; ++point) {
            skip_space();
            if (position_ >= data_.size()) {
                fail("values end after " + std::to_string(point) + " of " + std::to_string(point_count) + " points");
            }
            const double index = parse_number(' ');
            if (index != static_cast<double>(point)) {
                fail("point index out of sequence");
            }
            for (std::size_t variable = 0; variable < variables; ++variable) {
                skip_space();
                if (position_ >= data_.size()) {
                    fail("values end inside point " + std::to_string(point));
                }
                if (plot.is_complex) {
                    const double real = parse_number(',');
                    const double imaginary = parse_number(' ');
                    plot.complex[variable][point] = {real, imaginary};
                } else {
                    plot.real[variable][point] = parse_number(' ');
                }
            }
        }
    }

    void read_binary(RawPlot& plot, long point_count) {
        const std::size_t variables = plot.names.size();
        const std::size_t per_value = plot.is_complex ? 2 : 1;
        const std::size_t doubles = variables * per_value * static_cast<std::size_t>(point_count);
        if (data_.size() - position_ < doubles * sizeof(double)) {
            fail("binary data truncated: " + std::to_string(data_.size() - position_) + " bytes left, " +
                 std::to_string(doubles * sizeof(double)) + " needed");
        }
        std::vector<double> block(doubles);
        std::memcpy(block.data(), data_.data() + position_, doubles * sizeof(double));
        position_ += doubles * sizeof(double);

        // Unpack point-major records into one vector per variable
        if (plot.is_complex) {
            plot.complex.assign(variables, std::vector<std::complex<double>>(point_count));
        } else {
            plot.real.assign(variables, std::vector<double>(point_count));
        }
        std::size_t next = 0;
        for (long point = 0; point < point_count; ++point) {
            for (std::size_t variable = 0; variable < variables; ++variable) {
                if (plot.is_complex) {
                    plot.complex[variable][point] = {block[next], block[next + 1]};
                    next += 2;
                } else {
                    plot.real[variable][point] = block[next++];
                }
            }
        }
    }

    std::string data_;
    std::string path_;
    std::size_t position_ = 0;
};

std::size_t find_name(const RawPlot& plot, const std::string& name) {
    const auto key = lower(name);
    const auto found = std::find(plot.names.begin(), plot.names.end(), key);
    if (found == plot.names.end()) {
        throw std::runtime_error("plot '" + plot.plot_name + "' has no vector '" + name + "'");
    }
    return static_cast<std::size_t>(found - plot.names.begin());
}

}  // namespace

bool RawPlot::has(const std::string& name) const {
    return std::find(names.begin(), names.end(), lower(name)) != names.end();
}

const std::vector<double>& RawPlot::vector(const std::string& name) const {
    const auto index = find_name(*this, name);
    if (is_complex) {
        throw std::runtime_error("vector '" + name + "' of plot '" + plot_name + "' is complex");
    }
    return real.at(index);
}

const std::vector<std::complex<double>>& RawPlot::complex_vector(const std::string& name) const {
    const auto index = find_name(*this, name);
    if (!is_complex) {
        throw std::runtime_error("vector '" + name + "' of plot '" + plot_name + "' is real");
    }
    return complex.at(index);
}

std::vector<RawPlot> read_raw(const std::string& path) {
    std::ifstream file(path, std::ios::binary);
    if (!file) {
        throw std::runtime_error(path + ": cannot open raw file");
    }
    std::string data((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
    Reader reader(std::move(data), path);
    return reader.read_all();
}

}  // namespace ribtx4
