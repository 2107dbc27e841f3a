// ----------------------------------------------------------------------------
// prbs_source.cpp  PRBS generators and bit histories
// ----------------------------------------------------------------------------
#include "prbs_source.hpp"

#include <stdexcept>
#include <string>

namespace model {

Prbs::Prbs(int order, std::uint32_t state) : order_(order), state_(state) {
    switch (order) {
        case 7:  tap_ = 6;  break;
        case 9:  tap_ = 5;  break;
        case 11: tap_ = 9;  break;
        case 15: tap_ = 14; break;
        case 31: tap_ = 28; break;
        default: throw std::runtime_error("prbs: no polynomial for order " + std::to_string(order));
    }
    mask_ = static_cast<std::uint32_t>((std::uint64_t{1} << order) - 1);
    if (state == 0 || (state & ~mask_) != 0)
        throw std::runtime_error("prbs: state " + std::to_string(state) + " is zero or wider than "
                                 + std::to_string(order) + " bits");
}

int Prbs::next() {
    const std::uint32_t bit = ((state_ >> (order_ - 1)) ^ (state_ >> (tap_ - 1))) & 1u;
    state_ = ((state_ << 1) | bit) & mask_;
    return static_cast<int>(bit);
}

std::vector<std::uint8_t> prbs_bits(int order, std::uint32_t state, std::size_t count) {
    Prbs source(order, state);
    std::vector<std::uint8_t> bits(count);
    for (auto& bit : bits) bit = static_cast<std::uint8_t>(source.next());
    return bits;
}

void BitHistory::push(std::uint8_t bit) {
    bits_.push_back(bit);
}

// Compacts only once the dropped part is large, so that pushing stays cheap.
void BitHistory::drop_before(long index) {
    const long count = index - first_;
    if (count < 4096 || count < static_cast<long>(bits_.size()) / 2) return;
    bits_.erase(bits_.begin(), bits_.begin() + count);
    first_ = index;
}

}  // namespace model
