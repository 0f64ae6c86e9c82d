#include "bringup.hpp"

#include <cmath>
#include <cstdarg>
#include <cstdio>

namespace zaptile {

namespace {

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));

std::string format(const char* pattern, ...) {
    char text[512];
    va_list args;
    va_start(args, pattern);
    std::vsnprintf(text, sizeof text, pattern, args);
    va_end(args);
    return text;
}

double gigahertz(int ratio) { return ratio * reference_hz / 1e9; }

std::string hex(std::uint32_t bits, int count) {
    return format("0x%0*x", (count + 3) / 4, bits);
}

}  // namespace

Bringup::Bringup(Pins& pins, std::ostream& report, Timing timing)
    : pins_(pins), report_(report), timing_(timing) {}

void Bringup::shift(std::uint32_t bits, int count) {
    pins_.drive(Pin::sle, false);
    pins_.wait(sle_setup);
    for (int i = count - 1; i >= 0; --i) {
        pins_.drive(Pin::sdata, (bits >> i) & 1u);
        pins_.wait(sclk_half_period);
        pins_.drive(Pin::sclk, true);
        pins_.wait(sclk_half_period);
        pins_.drive(Pin::sclk, false);
    }
    pins_.drive(Pin::sdata, false);
    pins_.wait(sclk_half_period);
    pins_.drive(Pin::sle, true);
    pins_.wait(sle_high);
}

void Bringup::miss(const std::string& text) {
    ++misses_;
    report_ << "miss: " << text << '\n';
}

bool Bringup::at_ratio(double frequency, int ratio) const {
    return std::fabs(frequency / (ratio * reference_hz) - 1) <= 1e-3;
}

// lock held for timing_.hold without a break; fail as it stands then decides the result
Bringup::Settled Bringup::wait_for_lock(double timeout) {
    const double start = pins_.now();
    double held_since = -1;
    double fail_after = -1;
    pins_.wait(timing_.settle);
    for (;;) {
        const bool lock = pins_.sense(Status::lock);
        const bool fail = pins_.sense(Status::fail);
        if (fail && fail_after < 0)
            fail_after = pins_.now() - start;
        if (!lock)
            held_since = -1;
        else if (held_since < 0)
            held_since = pins_.now();
        if (lock && pins_.now() - held_since >= timing_.hold - 1e-12) {
            if (powered_ && !pins_.sense(Status::test_out))
                miss("test_out low with lock high and test_sel on lock");
            return {fail ? Result::failed : Result::locked, held_since - start, fail_after};
        }
        if (pins_.now() - start > timeout)
            return {Result::timeout, pins_.now() - start, fail_after};
        pins_.wait(timing_.poll);
    }
}

double Bringup::ring_frequency() {
    const double start = pins_.now();
    const double first = pins_.ring_cycles();
    pins_.wait(timing_.probe);
    const double frequency = (pins_.ring_cycles() - first) / (pins_.now() - start);
    if (!pins_.sense(Status::lock))
        miss("lock fell while the ring's frequency was taken");
    return frequency;
}

bool Bringup::power_up() {
    pins_.drive(Pin::rst_n, false);
    pins_.drive(Pin::sle, true);
    pins_.wait(timing_.reset);
    pins_.drive(Pin::rst_n, true);
    pins_.wait(timing_.settle);
    write(ctrl_frame(false, true, TestSelect::lock));
    powered_ = true;

    const std::string head = format("power-up: K %d, %.2f GHz, ", ratio_min, gigahertz(ratio_min));
    const Settled settled = wait_for_lock(timing_.power_up_timeout);
    if (settled.result == Result::timeout) {
        report_ << head << format("no lock within %.1f us", settled.after * 1e6) << '\n';
        miss("no lock after power-up");
        return false;
    }
    const double frequency = ring_frequency();
    report_ << head << format("locked after %.2f us, ring %.4f GHz", settled.after * 1e6, frequency / 1e9) << '\n';
    if (settled.result == Result::failed)
        miss("fail high after power-up");
    if (!at_ratio(frequency, ratio_min)) {
        miss(format("power-up: ring at %.4f GHz, not %.2f", frequency / 1e9, gigahertz(ratio_min)));
        return false;
    }
    held_ratio_ = ratio_min;
    return settled.result == Result::locked;
}

bool Bringup::hop(int ratio) {
    ++step_;
    write(ratio_frame(ratio));
    const std::string head = format("step %d: K %d, %.2f GHz, ", step_, ratio, gigahertz(ratio));
    const Settled settled = wait_for_lock(timing_.request_timeout);
    if (settled.result == Result::timeout) {
        report_ << head << format("no lock within %.1f us", settled.after * 1e6) << '\n';
        miss(format("step %d: no lock and no fail", step_));
        return false;
    }
    const double frequency = ring_frequency();
    if (pins_.sense(Status::refused))
        miss(format("step %d: refused high after a good frame", step_));

    if (settled.result == Result::locked) {
        report_ << head << format("locked after %.2f us, ring %.4f GHz", settled.after * 1e6, frequency / 1e9)
                << '\n';
        if (!at_ratio(frequency, ratio)) {
            miss(format("step %d: ring at %.4f GHz with lock high", step_, frequency / 1e9));
            return false;
        }
        ++steps_locked_;
        held_ratio_ = ratio;
        return true;
    }

    // no band reaches the request: the logic relocks at the last good ratio with fail high
    report_ << head
            << format("no band reaches it: fail after %.2f us, relocked at K %d after %.2f us, ring %.4f GHz",
                      settled.fail_after * 1e6, held_ratio_, settled.after * 1e6, frequency / 1e9)
            << '\n';
    if (at_ratio(frequency, held_ratio_))
        ++unreachable_;
    else
        miss(format("step %d: fail high, ring at %.4f GHz, not the last good K %d", step_, frequency / 1e9,
                    held_ratio_));
    return false;
}

void Bringup::unreachable(int ratio, unsigned limit) {
    write(band_frame(0, false, limit));
    pins_.wait(timing_.settle);
    write(ratio_frame(ratio));
    const std::string head = format("unreachable: K %d, %.2f GHz with band limit %u, ", ratio, gigahertz(ratio), limit);
    const Settled settled = wait_for_lock(timing_.request_timeout);
    if (settled.result == Result::timeout) {
        report_ << head << format("no lock within %.1f us", settled.after * 1e6) << '\n';
        miss("unreachable request: no lock and no fail");
    } else {
        const double frequency = ring_frequency();
        if (settled.result == Result::locked) {
            report_ << head << format("locked after %.2f us, ring %.4f GHz", settled.after * 1e6, frequency / 1e9)
                    << '\n';
            miss(format("unreachable request: fail never rose with band limit %u", limit));
            if (at_ratio(frequency, ratio))
                held_ratio_ = ratio;
        } else {
            report_ << head
                    << format("no band reaches it: fail after %.2f us, relocked at K %d after %.2f us, "
                              "ring %.4f GHz",
                              settled.fail_after * 1e6, held_ratio_, settled.after * 1e6, frequency / 1e9)
                    << '\n';
            if (at_ratio(frequency, held_ratio_))
                ++unreachable_;
            else
                miss(format("unreachable request: ring at %.4f GHz, not the last good K %d", frequency / 1e9,
                            held_ratio_));
        }
    }
    write(band_frame(0, false, 15));
    pins_.wait(timing_.settle);
}

void Bringup::refuse(std::uint32_t bits, int count, const std::string& what) {
    const bool locked = pins_.sense(Status::lock);
    shift(bits, count);
    pins_.wait(timing_.settle);
    const bool raised = pins_.sense(Status::refused);
    pins_.wait(timing_.hold);
    const bool held = !locked || pins_.sense(Status::lock);

    // the same CTRL as power-up: a good frame that requests nothing
    const std::uint16_t good = ctrl_frame(false, true, TestSelect::lock);
    write(good);
    pins_.wait(timing_.settle);
    const bool cleared = !pins_.sense(Status::refused);

    report_ << format("refused: frame %s of %d bits (%s): refused %s, lock %s, %s by frame %s", hex(bits, count).c_str(),
                      count, what.c_str(), raised ? "raised" : "not raised", held ? "held" : "lost",
                      cleared ? "cleared" : "not cleared", hex(good, frame_bits).c_str())
            << '\n';
    if (!raised)
        miss("refused not raised by frame " + hex(bits, count));
    if (!held)
        miss("lock lost at refused frame " + hex(bits, count));
    if (!cleared)
        miss("refused not cleared by a good frame after " + hex(bits, count));
    if (raised && held && cleared)
        ++refused_;
}

// the held ratio again, in lock with fail low: taken without a relock
void Bringup::hold_ratio() {
    write(ratio_frame(held_ratio_));
    const double start = pins_.now();
    double fell = -1;
    bool failed = false;
    while (pins_.now() - start < timing_.hold - 1e-12) {
        if (!pins_.sense(Status::lock) && fell < 0)
            fell = pins_.now() - start;
        failed = failed || pins_.sense(Status::fail);
        pins_.wait(timing_.poll);
    }
    report_ << format("held: K %d, %.2f GHz, ", held_ratio_, gigahertz(held_ratio_))
            << (fell < 0 ? std::string("lock held through the frame")
                         : format("lock fell %.2f us after the frame", fell * 1e6))
            << '\n';
    if (fell >= 0)
        miss("lock fell at a request for the held ratio");
    if (failed)
        miss("fail rose at a request for the held ratio");
}

// power-down and up through CTRL: the loop calibrates again and locks at the ratio in DIV
void Bringup::power_cycle() {
    write(ctrl_frame(true, true, TestSelect::lock));
    pins_.wait(timing_.hold);
    const bool down = !pins_.sense(Status::lock);
    write(ctrl_frame(false, true, TestSelect::lock));
    const Settled settled = wait_for_lock(timing_.power_up_timeout);
    report_ << format("power-cycle: K %d, %.2f GHz, lock %s in power-down, ", held_ratio_, gigahertz(held_ratio_),
                      down ? "low" : "high");
    if (!down)
        miss("lock high in power-down");
    if (settled.result == Result::timeout) {
        report_ << format("no lock within %.1f us", settled.after * 1e6) << '\n';
        miss("no lock after power-down");
        return;
    }
    const double frequency = ring_frequency();
    report_ << format("locked after %.2f us, ring %.4f GHz", settled.after * 1e6, frequency / 1e9) << '\n';
    if (settled.result == Result::failed)
        miss("fail high after power-down");
    if (!at_ratio(frequency, held_ratio_))
        miss(format("power-cycle: ring at %.4f GHz, not K %d", frequency / 1e9, held_ratio_));
}

void Bringup::dvfs(const std::vector<int>& ratios) {
    for (int ratio : ratios)
        hop(ratio);
}

void Bringup::run() {
    if (!power_up())
        return;

    refuse(div_frame(6, 1), frame_bits, "DIV P 6 S 1, K 25");
    refuse(div_frame(2, 3), frame_bits, "DIV P 2 S 3");
    refuse(div_frame(4, 5), frame_bits, "DIV P 4 S 5");
    refuse(frame(7, 0x012), frame_bits, "address 7");
    refuse(ratio_frame(13) >> 1, frame_bits - 1, "the first 15 bits of DIV K 13");
    refuse(static_cast<std::uint32_t>(ratio_frame(13)) << 1, frame_bits + 1, "DIV K 13 and one bit more");

    std::vector<int> walk;
    for (int ratio = ratio_min + 1; ratio <= ratio_max; ++ratio)
        walk.push_back(ratio);
    for (int ratio = ratio_max - 1; ratio >= ratio_min; --ratio)
        walk.push_back(ratio);
    dvfs(walk);

    // band 0 alone cannot make the top of the range
    unreachable(ratio_max, 0);
    hop(ratio_min + 1);
    hold_ratio();
    power_cycle();
}

void Bringup::summary(double cpu_seconds) {
    report_ << format("summary: %d steps locked, %d requests unreachable, %d frames refused, %d misses, "
                      "%.1f us of model time, %.1f s cpu",
                      steps_locked_, unreachable_, refused_, misses_, pins_.now() * 1e6, cpu_seconds)
            << '\n';
}

}  // namespace zaptile
