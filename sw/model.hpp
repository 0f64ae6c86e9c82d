#pragma once

#include <array>
#include <fstream>
#include <string>
#include <vector>

#include "pins.hpp"

namespace zaptile {

// the behavioural loop in libngspice: EXTERNAL sources carry the port's pins, and the run halts
// at each read so that every level read back is the model's at that instant
class Model : public Pins {
public:
    Model(const std::string& deck, double vdd, double stop, const std::string& log);
    ~Model() override;
    Model(const Model&) = delete;
    Model& operator=(const Model&) = delete;

    void drive(Pin pin, bool high) override;
    void wait(double seconds) override;
    bool sense(Status pin) override;
    double now() const override { return now_; }
    double ring_cycles() override;

    double simulated() const { return simulated_; }

    // callbacks from libngspice
    double source(const std::string& name, double time) const;
    void message(const char* text);
    void exited(int status);

private:
    struct Edge {
        double time;
        double from;
        double to;
    };

    void advance();
    void command(const std::string& text);
    double last(const char* vector) const;
    void check() const;

    double vdd_;
    double stop_;
    double now_ = 0.0;
    double simulated_ = 0.0;
    bool started_ = false;
    bool error_ = false;
    std::string error_text_;
    int error_context_ = 0;
    std::array<std::vector<Edge>, 4> edges_;
    std::ofstream log_;
};

}  // namespace zaptile
