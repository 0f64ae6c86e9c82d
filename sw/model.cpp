#include "model.hpp"

#include <ngspice/sharedspice.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>

namespace zaptile {

namespace {

constexpr double edge_time = 200e-12;
constexpr double grid = 1e-9;
constexpr double max_step = 1e-9;

// the halt lands on a breakpoint at now; the stop condition sits just below it so that
// rounding of the breakpoint's time cannot carry the run past it
constexpr double halt_margin = 0.05e-12;

const char* const source_names[] = {"vrst_n", "vsclk", "vsdata", "vsle"};
const char* const status_names[] = {"lock", "fail", "refused", "test_out"};

Model* active = nullptr;

int on_text(char* text, int, void*) {
    if (active != nullptr)
        active->message(text);
    return 0;
}

int on_exit(int status, NG_BOOL, NG_BOOL, int, void*) {
    if (active != nullptr)
        active->exited(status);
    return 0;
}

int on_source(double* value, double time, char* name, int, void*) {
    *value = active != nullptr ? active->source(name, time) : 0.0;
    return 0;
}

bool starts_with(const char* text, const char* head) {
    return std::strncmp(text, head, std::strlen(head)) == 0;
}

}  // namespace

Model::Model(const std::string& deck, double vdd, double stop, const std::string& log)
    : vdd_(vdd), stop_(stop) {
    if (active != nullptr)
        throw SimulationError("one model at a time");
    if (!std::ifstream(deck))
        throw SimulationError("no deck " + deck);
    if (!log.empty()) {
        log_.open(log);
        if (!log_)
            throw SimulationError("cannot write " + log);
    }

    // reset held, sle high between frames, sclk and sdata low
    const bool initial[] = {false, false, false, true};
    for (int i = 0; i < 4; ++i)
        edges_[i].push_back({0.0, initial[i] ? vdd : 0.0, initial[i] ? vdd : 0.0});

    active = this;
    int ident = 0;
    ngSpice_Init(on_text, nullptr, on_exit, nullptr, nullptr, nullptr, this);
    ngSpice_Init_Sync(on_source, nullptr, nullptr, &ident, this);
    command("set num_threads=1");
    command("source " + deck);
    check();
    if (ngSpice_CurPlot() == nullptr)
        throw SimulationError("ngspice did not load " + deck);
}

Model::~Model() {
    if (started_)
        ngSpice_Command(const_cast<char*>("destroy all"));
    ngSpice_Command(const_cast<char*>("remcirc"));
    active = nullptr;
}

void Model::message(const char* text) {
    if (log_)
        log_ << text << '\n';
    const char* body = std::strchr(text, ' ');
    body = body != nullptr ? body + 1 : text;

    // the error's next line often names what failed
    if (error_ && error_context_ > 0) {
        --error_context_;
        error_text_ += std::string(" ") + body;
        return;
    }

    // a stop that the program asked for is not an error
    if (starts_with(body, "Error") || starts_with(body, "error") || starts_with(body, "Fatal")
        || std::strstr(body, "timestep too small") != nullptr || std::strstr(body, "aborted") != nullptr) {
        if (!error_) {
            error_text_ = body;
            error_context_ = 1;
        }
        error_ = true;
    }
}

void Model::exited(int status) {
    if (!error_)
        error_text_ = "ngspice exited with status " + std::to_string(status);
    error_ = true;
}

void Model::check() const {
    if (error_)
        throw SimulationError("ngspice: " + error_text_);
}

void Model::command(const std::string& text) {
    std::vector<char> line(text.begin(), text.end());
    line.push_back('\0');
    if (ngSpice_Command(line.data()) != 0)
        throw SimulationError("ngspice refused the command: " + text);
}

double Model::source(const std::string& name, double time) const {
    for (int i = 0; i < 4; ++i) {
        if (name != source_names[i])
            continue;
        const auto& edges = edges_[i];
        auto after = std::upper_bound(edges.begin(), edges.end(), time,
                                      [](double t, const Edge& e) { return t < e.time; });
        if (after == edges.begin())
            return edges.front().from;
        const Edge& e = *(after - 1);
        const double share = std::clamp((time - e.time) / edge_time, 0.0, 1.0);
        return e.from + (e.to - e.from) * share;
    }
    return 0.0;
}

void Model::drive(Pin pin, bool high) {
    auto& edges = edges_[static_cast<int>(pin)];
    const double level = high ? vdd_ : 0.0;
    if (edges.back().to == level)
        return;
    if (now_ < edges.back().time + edge_time)
        throw SimulationError("a pin driven again within its own edge");
    edges.push_back({now_, edges.back().to, level});
    if (started_) {
        ngSpice_SetBkpt(now_);
        ngSpice_SetBkpt(now_ + edge_time);
    }
}

void Model::wait(double seconds) {
    if (!(seconds >= 0.0))
        throw SimulationError("a negative wait");
    now_ += seconds;
}

void Model::advance() {
    if (now_ <= simulated_ + halt_margin)
        return;
    if (now_ > stop_)
        throw SimulationError("the run passed its stop time");
    char text[96];
    command("delete all");
    std::snprintf(text, sizeof text, "stop when time >= %.15g", now_ - halt_margin);
    command(text);
    if (!started_) {
        std::snprintf(text, sizeof text, "tran %.6g %.9g 0 %.6g uic", grid, stop_, max_step);
        started_ = true;
        command(text);
    } else {
        ngSpice_SetBkpt(now_);
        command("resume");
    }
    check();
    simulated_ = last("time");
    if (simulated_ < now_ - 1e-12)
        throw SimulationError("the run stopped at " + std::to_string(simulated_ * 1e6) + " us, short of "
                              + std::to_string(now_ * 1e6) + " us");
}

double Model::last(const char* vector) const {
    pvector_info info = ngGet_Vec_Info(const_cast<char*>(vector));
    if (info == nullptr || info->v_length < 1 || info->v_realdata == nullptr)
        throw SimulationError(std::string("no vector ") + vector + " in the run");
    const double value = info->v_realdata[info->v_length - 1];
    if (!std::isfinite(value))
        throw SimulationError(std::string("vector ") + vector + " is not finite");
    return value;
}

bool Model::sense(Status pin) {
    advance();
    const char* name = status_names[static_cast<int>(pin)];
    const double level = last(name);

    // the logic's bridges put an unknown output at vdd/2; reads never fall on an edge, because
    // the program's times lie on a 20 ns grid and the logic switches 2 ns off it
    if (level > 0.3 * vdd_ && level < 0.7 * vdd_) {
        char text[96];
        std::snprintf(text, sizeof text, "status pin %s is unknown at %.2f us", name, now_ * 1e6);
        throw SimulationError(text);
    }
    return level > vdd_ / 2;
}

double Model::ring_cycles() {
    advance();
    return last("cycles");
}

}  // namespace zaptile
