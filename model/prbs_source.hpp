// ----------------------------------------------------------------------------
// prbs_source.hpp  PRBS generators and bit histories
// ----------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <vector>

namespace model {

// Fibonacci LFSR of x^n + x^k + 1 for n = 7, 9, 11, 15 or 31, in the lane
// bench's convention: the state holds the last n bits with the newest in
// bit 0, and each step emits state[n-1] xor state[k-1].
class Prbs {
public:
    Prbs(int order, std::uint32_t state);
    int next();

private:
    int order_;
    int tap_;
    std::uint32_t mask_;
    std::uint32_t state_;
};

std::vector<std::uint8_t> prbs_bits(int order, std::uint32_t state, std::size_t count);

// Bits indexed from 0 in the order sent. Bits before index 0 read as zero,
// and bits older than a given index may be dropped to bound the memory.
class BitHistory {
public:
    void push(std::uint8_t bit);
    void drop_before(long index);
    long end() const { return first_ + static_cast<long>(bits_.size()); }

    std::uint8_t operator[](long index) const {
        return index < 0 ? 0 : bits_[static_cast<std::size_t>(index - first_)];
    }
    // Bits from index on, which must not have been dropped.
    const std::uint8_t* from(long index) const { return bits_.data() + (index - first_); }

private:
    long first_ = 0;
    std::vector<std::uint8_t> bits_;
};

}  // namespace model
