#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <iterator>
#include <string>
#include <vector>

#include "extract.hpp"
#include "waveform.hpp"

using namespace caiven;

namespace {

const char* usage =
    "usage: caiven_measure COMMAND ARGUMENTS\n"
    "  info FILE\n"
    "  edges FILE COLUMN THRESHOLD FROM TO [rise|fall]\n"
    "  freq FILE COLUMN THRESHOLD FROM TO\n"
    "  duty FILE COLUMN THRESHOLD FROM TO\n"
    "  phase FILE REFCOL CLKCOL THRESHOLD FROM TO\n"
    "  phase-cycles FILE REFCOL CLKCOL THRESHOLD FROM TO\n"
    "  dnl FILE PERIOD\n"
    "  word FILE CLOCK THRESHOLD FROM TO FRACTION BIT0 [BIT1 ...]\n"
    "FILE is ngspice wrdata output, paired or single scale. COLUMN is a signal index from 1 or a\n"
    "wr_vecnames name. THRESHOLD is in volts, or mid. Times are in seconds.\n";

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

void print(const std::string& name, double value)
{
    std::printf("%s = %.9g\n", name.c_str(), value);
}

double number(const std::string& text, const char* what)
{
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (!end || *end != '\0' || end == text.c_str())
        throw UsageError(std::string(what) + " '" + text + "' is not a number");
    return value;
}

Window window(const std::string& from, const std::string& to)
{
    Window result{number(from, "FROM"), number(to, "TO")};
    if (!(result.to > result.from))
        throw UsageError("the window must end after it starts");
    return result;
}

void expect(const std::vector<std::string>& arguments, std::size_t low, std::size_t high)
{
    if (arguments.size() < low || arguments.size() > high)
        throw UsageError("wrong number of arguments for " + arguments[0]);
}

// COMMANDS

int info(const std::vector<std::string>& arguments)
{
    expect(arguments, 2, 2);
    Waveform waveform = Waveform::read(arguments[1]);
    print("rows", static_cast<double>(waveform.times().size()));
    print("signals", static_cast<double>(waveform.signals()));
    print("single_scale", waveform.singleScale() ? 1 : 0);
    print("start_s", waveform.times().front());
    print("stop_s", waveform.times().back());
    return 0;
}

int edges(const std::vector<std::string>& arguments)
{
    expect(arguments, 6, 7);
    Slope slope = Slope::rising;
    if (arguments.size() == 7) {
        if (arguments[6] == "fall")
            slope = Slope::falling;
        else if (arguments[6] != "rise")
            throw UsageError("slope must be rise or fall");
    }
    Waveform waveform = Waveform::read(arguments[1]);
    Trace trace = waveform.column(arguments[2]);
    Window span = window(arguments[4], arguments[5]);
    double threshold = resolveThreshold(arguments[3], trace, span);
    std::vector<double> found = inWindow(crossings(trace, threshold, slope), span);
    print("count", static_cast<double>(found.size()));
    for (std::size_t k = 0; k < found.size(); ++k)
        print("edge_" + std::to_string(k + 1), found[k]);
    return 0;
}

int frequency(const std::vector<std::string>& arguments)
{
    expect(arguments, 6, 6);
    Waveform waveform = Waveform::read(arguments[1]);
    Trace trace = waveform.column(arguments[2]);
    Window span = window(arguments[4], arguments[5]);
    double threshold = resolveThreshold(arguments[3], trace, span);
    ClockFigures figures = clockFigures(inWindow(crossings(trace, threshold, Slope::rising), span));
    print("cycles", figures.cycles);
    print("period_s", figures.period);
    print("frequency_hz", figures.frequency);
    print("period_min_s", figures.periodMin);
    print("period_max_s", figures.periodMax);
    return 0;
}

int duty(const std::vector<std::string>& arguments)
{
    expect(arguments, 6, 6);
    Waveform waveform = Waveform::read(arguments[1]);
    Trace trace = waveform.column(arguments[2]);
    Window span = window(arguments[4], arguments[5]);
    double threshold = resolveThreshold(arguments[3], trace, span);
    DutyFigures figures = dutyFigures(inWindow(crossings(trace, threshold, Slope::rising), span),
                                      crossings(trace, threshold, Slope::falling));
    print("cycles", figures.cycles);
    print("duty_pct", 100 * figures.duty);
    print("duty_error_pct", std::abs(100 * figures.duty - 50));
    print("duty_min_pct", 100 * figures.dutyMin);
    print("duty_max_pct", 100 * figures.dutyMax);
    return 0;
}

int phase(const std::vector<std::string>& arguments, bool perCycle)
{
    expect(arguments, 7, 7);
    Waveform waveform = Waveform::read(arguments[1]);
    Trace reference = waveform.column(arguments[2]);
    Trace clock = waveform.column(arguments[3]);
    Window span = window(arguments[5], arguments[6]);
    PhaseFigures figures = phaseFigures(
        crossings(reference, resolveThreshold(arguments[4], reference, span), Slope::rising),
        crossings(clock, resolveThreshold(arguments[4], clock, span), Slope::rising), span);
    print("cycles", figures.cycles);
    print("phase_error_s", figures.meanMagnitude);
    print("phase_signed_s", figures.meanSigned);
    print("phase_worst_s", figures.worst);
    for (std::size_t k = 0; perCycle && k < figures.errors.size(); ++k) {
        print("time_" + std::to_string(k + 1), figures.referenceTimes[k]);
        print("error_" + std::to_string(k + 1), figures.errors[k]);
    }
    return 0;
}

int dnl(const std::vector<std::string>& arguments)
{
    expect(arguments, 3, 3);
    std::ifstream stream(arguments[1]);
    if (!stream)
        throw MeasureError("cannot open " + arguments[1]);
    std::vector<double> transitions;
    std::string word;
    while (stream >> word) {
        char* end = nullptr;
        double time = std::strtod(word.c_str(), &end);
        if (!end || *end != '\0' || end == word.c_str() || !std::isfinite(time))
            throw MeasureError(arguments[1] + ": '" + word + "' is not a transition time");
        transitions.push_back(time);
    }
    DnlFigures figures = dnlFigures(transitions, number(arguments[2], "PERIOD"));
    print("steps", figures.steps);
    print("lsb_s", figures.lsb);
    print("dnl_min_lsb", figures.dnlMin);
    print("dnl_max_lsb", figures.dnlMax);
    print("dnl_worst_lsb", figures.worst);
    for (std::size_t k = 0; k < figures.dnl.size(); ++k)
        print("dnl_" + std::to_string(k + 1) + "_lsb", figures.dnl[k]);
    return 0;
}

// A two's-complement bus, sampled at each falling edge of CLOCK in the window, where the logic's
// outputs (updated on the rising edge) are stable.
int word(const std::vector<std::string>& arguments)
{
    if (arguments.size() < 8)
        throw UsageError("wrong number of arguments for word");
    Waveform waveform = Waveform::read(arguments[1]);
    Trace clock = waveform.column(arguments[2]);
    Window span = window(arguments[4], arguments[5]);
    double threshold = resolveThreshold(arguments[3], clock, span);
    double fraction = number(arguments[6], "FRACTION");
    if (fraction < 0 || fraction > 30 || fraction != static_cast<int>(fraction))
        throw UsageError("FRACTION must be a whole number of bits from 0 to 30");
    std::vector<Trace> bits;
    for (std::size_t k = 7; k < arguments.size(); ++k)
        bits.push_back(waveform.column(arguments[k]));
    WordFigures figures = wordFigures(bits, threshold, static_cast<int>(fraction),
                                      inWindow(crossings(clock, threshold, Slope::falling), span));
    print("samples", figures.samples);
    print("word_min", figures.minimum);
    print("word_max", figures.maximum);
    print("word_mean", figures.mean);
    for (std::size_t k = 0; k < figures.values.size(); ++k) {
        print("time_" + std::to_string(k + 1), figures.times[k]);
        print("word_" + std::to_string(k + 1), figures.values[k]);
    }
    return 0;
}

}  // namespace

int main(int count, char** values)
{
    std::vector<std::string> arguments(values + 1, values + count);
    if (arguments.empty()) {
        std::cerr << usage;
        return 2;
    }
    try {
        const std::string& command = arguments[0];
        if (command == "info")
            return info(arguments);
        if (command == "edges")
            return edges(arguments);
        if (command == "freq")
            return frequency(arguments);
        if (command == "duty")
            return duty(arguments);
        if (command == "phase")
            return phase(arguments, false);
        if (command == "phase-cycles")
            return phase(arguments, true);
        if (command == "dnl")
            return dnl(arguments);
        if (command == "word")
            return word(arguments);
        throw UsageError("unknown command " + command);
    } catch (const UsageError& error) {
        std::cerr << "caiven_measure: " << error.what() << "\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "caiven_measure: error: " << error.what() << "\n";
        return 1;
    }
}
