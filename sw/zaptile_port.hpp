#pragma once

#include <cmath>
#include <cstdint>
#include <optional>
#include <string>

namespace zaptile {

constexpr double reference_hz = 250e6;
constexpr int ratio_min = 12;
constexpr int ratio_max = 24;

// frame: addr[15:12], data[11:0], shifted MSB first
constexpr int frame_bits = 16;

// port timing: sclk at 25 MHz, sdata changed as sclk falls
constexpr double sclk_half_period = 20e-9;
constexpr double sle_setup = 20e-9;
constexpr double sle_high = 20e-9;
constexpr double frame_latency = 4 / reference_hz;

enum class Address : unsigned { div = 0, ctrl = 1, band = 2, pump = 3 };

enum class TestSelect : unsigned { low = 0, ref_clk = 1, fb = 2, lock = 3, fail = 4, refused = 5 };

constexpr std::uint16_t frame(unsigned address, unsigned data) {
    return static_cast<std::uint16_t>(((address & 0xfu) << 12) | (data & 0xfffu));
}

constexpr std::uint16_t frame(Address address, unsigned data) {
    return frame(static_cast<unsigned>(address), data);
}

constexpr unsigned frame_address(std::uint16_t word) { return word >> 12; }
constexpr unsigned frame_data(std::uint16_t word) { return word & 0xfffu; }

// DIV: [7:4] P, [3:0] S
constexpr std::uint16_t div_frame(unsigned p, unsigned s) {
    return frame(Address::div, ((p & 0xfu) << 4) | (s & 0xfu));
}

// CTRL: [0] pd, [1] auto, [4:2] test_sel
constexpr std::uint16_t ctrl_frame(bool power_down, bool track, TestSelect test) {
    return frame(Address::ctrl, (power_down ? 1u : 0u) | (track ? 2u : 0u)
                                    | ((static_cast<unsigned>(test) & 7u) << 2));
}

// BAND: [3:0] value, [4] override, [11:8] band limit
constexpr std::uint16_t band_frame(unsigned value, bool override_band, unsigned limit) {
    return frame(Address::band, (value & 0xfu) | (override_band ? 0x10u : 0u) | ((limit & 0xfu) << 8));
}

// PUMP: [6:0] code, [7] override
constexpr std::uint16_t pump_frame(unsigned code, bool override_code) {
    return frame(Address::pump, (code & 0x7fu) | (override_code ? 0x80u : 0u));
}

constexpr int ratio_p(int ratio) { return ratio / 4; }
constexpr int ratio_s(int ratio) { return ratio % 4; }

constexpr std::uint16_t ratio_frame(int ratio) {
    return div_frame(static_cast<unsigned>(ratio_p(ratio)), static_cast<unsigned>(ratio_s(ratio)));
}

// the port's own checks, for a frame of frame_bits bits
constexpr bool frame_accepted(std::uint16_t word) {
    const unsigned address = frame_address(word);
    if (address > 3)
        return false;
    if (address != static_cast<unsigned>(Address::div))
        return true;
    const unsigned p = (frame_data(word) >> 4) & 0xfu;
    const unsigned s = frame_data(word) & 0xfu;
    return p >= 3 && p <= 6 && s <= 3 && 4 * p + s <= ratio_max;
}

static_assert(div_frame(5, 2) == 0x0052);
static_assert(ratio_frame(17) == 0x0041);
static_assert(ctrl_frame(false, true, TestSelect::lock) == 0x100e);
static_assert(band_frame(0, false, 15) == 0x2f00);
static_assert(!frame_accepted(div_frame(6, 1)));
static_assert(frame_accepted(ratio_frame(24)));

// the ratio of a frequency on the reference grid inside the range; the reason otherwise
struct RatioRequest {
    std::optional<int> ratio;
    std::string reason;
};

inline RatioRequest ratio_for(double gigahertz) {
    if (!std::isfinite(gigahertz))
        return {std::nullopt, "is not a number"};
    const double ratio = gigahertz * 1e9 / reference_hz;
    const double nearest = std::round(ratio);
    if (std::fabs(ratio - nearest) > 1e-6)
        return {std::nullopt, "is not on the 250 MHz grid"};
    if (nearest < ratio_min || nearest > ratio_max)
        return {std::nullopt, "is outside 3.0 to 6.0 GHz"};
    return {static_cast<int>(nearest), ""};
}

}  // namespace zaptile
