#pragma once

#include <cstdint>
#include <ostream>
#include <string>
#include <vector>

#include "pins.hpp"
#include "zaptile_port.hpp"

namespace zaptile {

struct Timing {
    double reset = 200e-9;
    double settle = 200e-9;
    double poll = 100e-9;
    double hold = 1e-6;
    double probe = 400e-9;
    double power_up_timeout = 120e-6;
    double request_timeout = 100e-6;
};

// the bring-up sequences over the three-wire port; every outcome is a line of the report
class Bringup {
public:
    Bringup(Pins& pins, std::ostream& report, Timing timing = {});

    void write(std::uint16_t word) { shift(word, frame_bits); }
    void shift(std::uint32_t bits, int count);

    bool power_up();
    bool hop(int ratio);
    void unreachable(int ratio, unsigned limit);
    void refuse(std::uint32_t bits, int count, const std::string& what);
    void hold_ratio();
    void power_cycle();
    void dvfs(const std::vector<int>& ratios);
    void run();
    void summary(double cpu_seconds);

    int misses() const { return misses_; }

private:
    enum class Result { locked, failed, timeout };

    struct Settled {
        Result result;
        double after;
        double fail_after;
    };

    Settled wait_for_lock(double timeout);
    double ring_frequency();
    void miss(const std::string& text);
    bool at_ratio(double frequency, int ratio) const;

    Pins& pins_;
    std::ostream& report_;
    Timing timing_;
    int held_ratio_ = ratio_min;
    bool powered_ = false;
    int step_ = 0;
    int steps_locked_ = 0;
    int unreachable_ = 0;
    int refused_ = 0;
    int misses_ = 0;
};

}  // namespace zaptile
