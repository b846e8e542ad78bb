// Lane test driver
#include <cstdio>
#include <exception>
#include <iostream>
#include <sstream>
#include <string>

#include "swetra_model.h"

int main(int argc, char** argv) {
    if (argc != 3) {
        std::cerr << "usage: lane_check PARAMETERS IMPULSE\n";
        return 2;
    }
    try {
        double step_s = 0.0;
        swetra::Parameters parameters = swetra::Parameters::load(argv[1]);
        std::vector<double> channel = swetra::read_impulse(argv[2], &step_s);
        swetra::Lane lane(parameters, channel, step_s);
        swetra::Slicers slicers(parameters);
        swetra::Controls controls;

        // Run commands: latency, controls CAL CODE TRIM0..TRIM11, phase SETTING, cycle S0..S7,
        // thresholds
        std::string line;
        while (std::getline(std::cin, line)) {
            std::istringstream fields(line);
            std::string command;
            if (!(fields >> command))
                continue;

            if (command == "latency") {
                std::cout << "latency " << lane.latency_cycles() << '\n';
            } else if (command == "controls") {
                int cal = 0;
                fields >> cal >> controls.ctle_code;
                controls.cal = cal != 0;
                for (int& trim : controls.trim)
                    fields >> trim;
                if (!fields)
                    throw std::invalid_argument("controls line is short: " + line);
            } else if (command == "phase") {
                if (!(fields >> controls.phase))
                    throw std::invalid_argument("phase line is short: " + line);
            } else if (command == "cycle") {
                std::array<int, swetra::kSymbolsPerCycle> symbols{};
                for (int& symbol : symbols)
                    fields >> symbol;
                if (!fields)
                    throw std::invalid_argument("cycle line is short: " + line);
                unsigned dout = lane.cycle(symbols, controls);
                std::cout << "dout " << dout;
                char text[32];
                for (double sample : lane.samples_mv()) {
                    std::snprintf(text, sizeof text, " %.9g", sample);
                    std::cout << text;
                }
                std::cout << '\n';
            } else if (command == "thresholds") {
                slicers.set_trims(controls.trim);
                std::cout << "thresholds";
                char text[32];
                for (int slicer = 0; slicer < swetra::kSlicers; ++slicer) {
                    std::snprintf(text, sizeof text, " %.12g", slicers.threshold_mv(slicer));
                    std::cout << text;
                }
                std::cout << '\n';
            } else {
                throw std::invalid_argument("unknown command: " + command);
            }
        }
    } catch (const std::exception& error) {
        std::cerr << "lane_check: " << error.what() << '\n';
        return 1;
    }
    return 0;
}
