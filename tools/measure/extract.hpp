#pragma once

#include <string>
#include <vector>

#include "waveform.hpp"

namespace caiven {

enum class Slope { rising, falling };

struct Window {
    double from;
    double to;
    bool contains(double t) const { return t >= from && t <= to; }
};

struct ClockFigures {
    int cycles = 0;              // whole periods between the first and last rising edge
    double period = 0;           // s
    double frequency = 0;        // Hz
    double periodMin = 0;
    double periodMax = 0;
};

struct DutyFigures {
    int cycles = 0;
    double duty = 0;             // high time over period, 0..1
    double dutyMin = 0;          // per cycle
    double dutyMax = 0;
};

struct PhaseFigures {
    int cycles = 0;
    double meanSigned = 0;       // s, positive when the clock edge follows the reference edge
    double meanMagnitude = 0;    // |meanSigned|
    double worst = 0;            // largest |error| of one cycle
    std::vector<double> referenceTimes;
    std::vector<double> errors;  // s, one per reference edge
};

struct WordFigures {
    int samples = 0;
    double minimum = 0;          // word value, scaled by its fractional bits
    double maximum = 0;
    double mean = 0;
    std::vector<double> times;   // sampling instants (falling clock edges)
    std::vector<double> values;
};

struct DnlFigures {
    int steps = 0;
    double lsb = 0;              // s
    double dnlMin = 0;           // LSB
    double dnlMax = 0;
    double worst = 0;            // max |DNL|
    std::vector<double> dnl;
};

double resolveThreshold(const std::string& text, const Trace& trace, const Window& window);

std::vector<double> crossings(const Trace& trace, double threshold, Slope slope);
std::vector<double> inWindow(const std::vector<double>& times, const Window& window);

ClockFigures clockFigures(const std::vector<double>& rising);
DutyFigures dutyFigures(const std::vector<double>& rising, const std::vector<double>& falling);
PhaseFigures phaseFigures(const std::vector<double>& referenceRising, const std::vector<double>& clockRising,
                          const Window& window);
double levelAt(const Trace& trace, double time);
WordFigures wordFigures(const std::vector<Trace>& bits, double threshold, int fractionBits,
                        const std::vector<double>& samplingTimes);
DnlFigures dnlFigures(std::vector<double> transitions, double period);

}  // namespace caiven
