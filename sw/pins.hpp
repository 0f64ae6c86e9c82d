#pragma once

#include <stdexcept>
#include <string>

namespace zaptile {

enum class Pin { rst_n, sclk, sdata, sle };
enum class Status { lock, fail, refused, test_out };

class Pins {
public:
    virtual ~Pins() = default;

    // a level change takes effect at now()
    virtual void drive(Pin pin, bool high) = 0;
    virtual void wait(double seconds) = 0;
    virtual bool sense(Status pin) = 0;
    virtual double now() const = 0;

    // cycles of the ring so far: a probe of the model, where a chip would count clk_out
    virtual double ring_cycles() = 0;
};

class SimulationError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

}  // namespace zaptile
