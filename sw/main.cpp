#include <sys/resource.h>

#include <cerrno>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "bringup.hpp"
#include "model.hpp"
#include "zaptile_port.hpp"

using namespace zaptile;

namespace {

const char* const usage =
    "usage: zaptile-bringup [--deck FILE] [--vdd VOLTS] [--stop-us US] [--log FILE] COMMAND\n"
    "commands:\n"
    "  frame div P S | ctrl PD AUTO TEST | band VALUE OVERRIDE LIMIT | pump CODE OVERRIDE | hop GHZ\n"
    "                     print a frame, no model needed\n"
    "  run                power-up, refused frames, DVFS over every ratio up and down, an unreachable request,\n"
    "                     the held ratio again, a power cycle\n"
    "  hop GHZ...         power-up, then one step to each frequency\n"
    "  sequence FILE      power-up, then the file's lines: hop GHZ, unreachable GHZ LIMIT, refuse FRAME BITS,\n"
    "                     held, power-cycle\n";

struct InputError {
    std::string text;
};

long integer(const std::string& word, long low, long high, const std::string& what) {
    char* end = nullptr;
    errno = 0;
    const long value = std::strtol(word.c_str(), &end, 0);
    if (word.empty() || *end != '\0' || errno != 0)
        throw InputError{what + " '" + word + "' is not an integer"};
    if (value < low || value > high)
        throw InputError{what + " " + word + " is outside " + std::to_string(low) + " to " + std::to_string(high)};
    return value;
}

int ratio(const std::string& word) {
    char* end = nullptr;
    const double value = std::strtod(word.c_str(), &end);
    if (word.empty() || *end != '\0')
        throw InputError{"frequency '" + word + "' is not a number of GHz"};
    const RatioRequest request = ratio_for(value);
    if (!request.ratio)
        throw InputError{word + " GHz " + request.reason};
    return *request.ratio;
}

std::uint16_t frame_of(const std::vector<std::string>& words) {
    if (words.empty())
        throw InputError{"frame needs a register: div, ctrl, band, pump or hop"};
    const std::string& name = words[0];
    auto need = [&](std::size_t count) {
        if (words.size() != count + 1)
            throw InputError{"frame " + name + " takes " + std::to_string(count) + " values"};
    };
    if (name == "div") {
        need(2);
        return div_frame(integer(words[1], 0, 15, "P"), integer(words[2], 0, 15, "S"));
    }
    if (name == "ctrl") {
        need(3);
        return ctrl_frame(integer(words[1], 0, 1, "pd"), integer(words[2], 0, 1, "auto"),
                          static_cast<TestSelect>(integer(words[3], 0, 7, "test_sel")));
    }
    if (name == "band") {
        need(3);
        return band_frame(integer(words[1], 0, 15, "band"), integer(words[2], 0, 1, "override"),
                          integer(words[3], 0, 15, "band limit"));
    }
    if (name == "pump") {
        need(2);
        return pump_frame(integer(words[1], 0, 127, "pump code"), integer(words[2], 0, 1, "override"));
    }
    if (name == "hop") {
        need(1);
        return ratio_frame(ratio(words[1]));
    }
    throw InputError{"unknown register '" + name + "'"};
}

struct Step {
    enum Kind { hop, unreachable, refuse, held, power_cycle } kind;
    int ratio = 0;
    unsigned limit = 0;
    std::uint32_t bits = 0;
    int count = 0;
};

std::vector<Step> read_sequence(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw InputError{"cannot read sequence " + path};
    std::vector<Step> steps;
    std::string line;
    for (int number = 1; std::getline(file, line); ++number) {
        const std::string where = path + ":" + std::to_string(number) + ": ";
        std::istringstream stream(line.substr(0, line.find('#')));
        std::vector<std::string> words;
        for (std::string word; stream >> word;)
            words.push_back(word);
        if (words.empty())
            continue;
        try {
            Step step{};
            if (words[0] == "hop" && words.size() == 2) {
                step.kind = Step::hop;
                step.ratio = ratio(words[1]);
            } else if (words[0] == "unreachable" && words.size() == 3) {
                step.kind = Step::unreachable;
                step.ratio = ratio(words[1]);
                step.limit = integer(words[2], 0, 15, "band limit");
            } else if (words[0] == "held" && words.size() == 1) {
                step.kind = Step::held;
            } else if (words[0] == "power-cycle" && words.size() == 1) {
                step.kind = Step::power_cycle;
            } else if (words[0] == "refuse" && words.size() == 3) {
                step.kind = Step::refuse;
                step.count = integer(words[2], 1, 31, "frame length");
                step.bits = integer(words[1], 0, (1L << step.count) - 1, "frame");
            } else {
                throw InputError{"unknown step '" + line + "'"};
            }
            steps.push_back(step);
        } catch (const InputError& error) {
            throw InputError{where + error.text};
        }
    }
    if (steps.empty())
        throw InputError{"sequence " + path + " has no steps"};
    return steps;
}

double cpu_seconds() {
    rusage usage{};
    getrusage(RUSAGE_SELF, &usage);
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    std::string deck;
    std::string log;
    double vdd = 0.7;
    double stop = 2e-3;
    std::size_t at = 0;

    try {
        for (; at < args.size() && args[at].rfind("--", 0) == 0; at += 2) {
            const std::string& option = args[at];
            if (option == "--help") {
                std::cout << usage;
                return 0;
            }
            if (at + 1 >= args.size())
                throw InputError{"option " + option + " needs a value"};
            const std::string& value = args[at + 1];
            char* end = nullptr;
            if (option == "--deck") {
                deck = value;
            } else if (option == "--log") {
                log = value;
            } else if (option == "--vdd") {
                vdd = std::strtod(value.c_str(), &end);
                if (*end != '\0' || !(vdd > 0.3 && vdd < 1.0))
                    throw InputError{"supply '" + value + "' is not a voltage from 0.3 to 1.0"};
            } else if (option == "--stop-us") {
                stop = std::strtod(value.c_str(), &end) * 1e-6;
                if (*end != '\0' || !(stop > 0 && stop <= 0.1))
                    throw InputError{"stop time '" + value + "' is not from 0 to 100000 us"};
            } else {
                throw InputError{"unknown option " + option};
            }
        }
        if (at >= args.size())
            throw InputError{"no command"};
        const std::string command = args[at];
        const std::vector<std::string> rest(args.begin() + at + 1, args.end());

        if (command == "frame") {
            std::printf("0x%04x\n", frame_of(rest));
            return 0;
        }

        std::vector<Step> steps;
        if (command == "run") {
            if (!rest.empty())
                throw InputError{"run takes no arguments"};
        } else if (command == "hop") {
            if (rest.empty())
                throw InputError{"hop needs a frequency in GHz"};
            for (const auto& word : rest)
                steps.push_back({Step::hop, ratio(word)});
        } else if (command == "sequence") {
            if (rest.size() != 1)
                throw InputError{"sequence needs one file"};
            steps = read_sequence(rest[0]);
        } else {
            throw InputError{"unknown command '" + command + "'"};
        }
        if (deck.empty())
            throw InputError{command + " needs --deck FILE"};

        Model model(deck, vdd, stop, log);
        Bringup bringup(model, std::cout);
        if (command == "run") {
            bringup.run();
        } else if (bringup.power_up()) {
            for (const Step& step : steps) {
                if (step.kind == Step::hop)
                    bringup.hop(step.ratio);
                else if (step.kind == Step::unreachable)
                    bringup.unreachable(step.ratio, step.limit);
                else if (step.kind == Step::held)
                    bringup.hold_ratio();
                else if (step.kind == Step::power_cycle)
                    bringup.power_cycle();
                else
                    bringup.refuse(step.bits, step.count, "from the sequence");
            }
        }
        bringup.summary(cpu_seconds());
        std::cout.flush();
        return bringup.misses() == 0 ? 0 : 1;
    } catch (const InputError& error) {
        std::cerr << "zaptile-bringup: " << error.text << '\n' << usage;
        return 2;
    } catch (const SimulationError& error) {
        std::cout.flush();
        std::cerr << "zaptile-bringup: " << error.what() << '\n';
        return 3;
    }
}
