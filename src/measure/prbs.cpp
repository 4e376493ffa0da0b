// PRBS7 and Gray map
#include "measure/measure.hpp"

#include <stdexcept>

namespace ribtx4 {

Prbs7::Prbs7(std::uint8_t seed) : state_(seed) {
    // Reject a zero state, which the feedback never leaves
    if (seed == 0 || seed > 0x7f) {
        throw std::invalid_argument("Prbs7: seed must be 1..0x7f");
    }
}

int Prbs7::next() {
    const int bit = ((state_ >> 6) ^ (state_ >> 5)) & 1;
    state_ = static_cast<std::uint8_t>(((state_ << 1) | bit) & 0x7f);
    return bit;
}

int gray_to_level(int msb, int lsb) {
    if ((msb != 0 && msb != 1) || (lsb != 0 && lsb != 1)) {
        throw std::invalid_argument("gray_to_level: bits must be 0 or 1");
    }
    return 2 * msb + (msb ^ lsb);
}

std::array<int, 2> level_to_gray(int level) {
    if (level < 0 || level > 3) {
        throw std::invalid_argument("level_to_gray: level index outside 0..3");
    }
    const int msb = level >> 1;
    return {msb, msb ^ (level & 1)};
}

BitCheck check_prbs7(const std::vector<int>& received, std::uint8_t seed, int max_lag) {
    if (received.empty()) {
        throw std::invalid_argument("check_prbs7: no bits received");
    }
    if (max_lag < 0 || static_cast<std::size_t>(max_lag) >= received.size()) {
        throw std::invalid_argument("check_prbs7: max_lag must lie in 0..received bits - 1");
    }
    for (const int bit : received) {
        if (bit != 0 && bit != 1) {
            throw std::invalid_argument("check_prbs7: received bits must be 0 or 1");
        }
    }
    Prbs7 generator(seed);
    std::vector<int> sent(received.size());
    for (auto& bit : sent) {
        bit = generator.next();
    }

    // Choose the lag on a window of equal length at every lag
    const std::size_t window = received.size() - static_cast<std::size_t>(max_lag);
    BitCheck best;
    best.errors = -1;
    for (int lag = 0; lag <= max_lag; ++lag) {
        long errors = 0;
        for (std::size_t i = 0; i < window; ++i) {
            errors += received[lag + i] != sent[i];
        }
        if (best.errors < 0 || errors < best.errors) {
            best.lag = lag;
            best.errors = errors;
        }
    }

    // Count errors over every bit from the chosen lag on
    best.errors = 0;
    best.compared = static_cast<long>(received.size()) - best.lag;
    for (long i = 0; i < best.compared; ++i) {
        best.errors += received[best.lag + i] != sent[i];
    }
    return best;
}

}  // namespace ribtx4
