// Waveform traces
#include "measure/trace.hpp"

#include <algorithm>

#include "measure/measure.hpp"

namespace ribtx4 {

double interpolate(const std::vector<double>& time, const std::vector<double>& value, double t)
{
    // upper_bound, so that a sample's own time gives the sample with a share of zero
    const auto upper = std::upper_bound(time.begin(), time.end(), t);
    if (upper == time.begin())
        return value.front();
    if (upper == time.end())
        return value.back();
    const std::size_t index = upper - time.begin();
    const double share = (t - time[index - 1]) / (time[index] - time[index - 1]);
    return value[index - 1] + share * (value[index] - value[index - 1]);
}

const std::vector<double>& source_current(const RawPlot& plot, const std::string& source)
{
    if (plot.has("i(" + source + ")"))
        return plot.vector("i(" + source + ")");
    return plot.vector(source + "#branch");
}

std::vector<int> prbs7_symbols(int count)
{
    Prbs7 generator(0x7f);
    std::vector<int> symbols(count);
    for (auto& symbol : symbols) {
        const int msb = generator.next();
        const int lsb = generator.next();
        symbol = gray_to_level(msb, lsb);
    }
    return symbols;
}

}  // namespace ribtx4
