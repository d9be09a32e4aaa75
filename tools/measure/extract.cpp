#include "extract.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <limits>

namespace caiven {

double resolveThreshold(const std::string& text, const Trace& trace, const Window& window)
{
    if (text == "mid") {
        double low = std::numeric_limits<double>::infinity();
        double high = -low;
        for (std::size_t i = 0; i < trace.time->size(); ++i) {
            if (!window.contains((*trace.time)[i]))
                continue;
            low = std::min(low, (*trace.value)[i]);
            high = std::max(high, (*trace.value)[i]);
        }
        if (!(high > low))
            throw MeasureError(trace.name + " does not move inside the window, so it has no mid level");
        return 0.5 * (low + high);
    }
    char* end = nullptr;
    double threshold = std::strtod(text.c_str(), &end);
    if (!end || *end != '\0' || end == text.c_str() || !std::isfinite(threshold))
        throw MeasureError("threshold '" + text + "' is neither a number nor mid");
    return threshold;
}

// EDGES

std::vector<double> crossings(const Trace& trace, double threshold, Slope slope)
{
    const std::vector<double>& t = *trace.time;
    const std::vector<double>& v = *trace.value;
    std::vector<double> edges;
    for (std::size_t i = 1; i < t.size(); ++i) {
        bool crossed = slope == Slope::rising ? v[i - 1] < threshold && v[i] >= threshold
                                              : v[i - 1] > threshold && v[i] <= threshold;
        if (crossed)
            edges.push_back(t[i - 1] + (threshold - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]));
    }
    return edges;
}

std::vector<double> inWindow(const std::vector<double>& times, const Window& window)
{
    std::vector<double> kept;
    for (double time : times)
        if (window.contains(time))
            kept.push_back(time);
    return kept;
}

// PERIOD AND DUTY

ClockFigures clockFigures(const std::vector<double>& rising)
{
    if (rising.size() < 2)
        throw MeasureError("a period needs two rising edges in the window, found " + std::to_string(rising.size()));
    ClockFigures figures;
    figures.cycles = static_cast<int>(rising.size() - 1);
    figures.period = (rising.back() - rising.front()) / figures.cycles;
    if (!(figures.period > 0))
        throw MeasureError("rising edges do not advance in time");
    figures.frequency = 1.0 / figures.period;
    figures.periodMin = std::numeric_limits<double>::infinity();
    figures.periodMax = 0;
    for (std::size_t k = 1; k < rising.size(); ++k) {
        figures.periodMin = std::min(figures.periodMin, rising[k] - rising[k - 1]);
        figures.periodMax = std::max(figures.periodMax, rising[k] - rising[k - 1]);
    }
    return figures;
}

DutyFigures dutyFigures(const std::vector<double>& rising, const std::vector<double>& falling)
{
    if (rising.size() < 2)
        throw MeasureError("a duty cycle needs two rising edges in the window, found " + std::to_string(rising.size()));
    DutyFigures figures;
    figures.dutyMin = std::numeric_limits<double>::infinity();
    figures.dutyMax = 0;
    double high = 0;
    double total = 0;
    for (std::size_t k = 0; k + 1 < rising.size(); ++k) {
        auto fall = std::upper_bound(falling.begin(), falling.end(), rising[k]);
        if (fall == falling.end() || *fall >= rising[k + 1])
            throw MeasureError("no falling edge between the rising edges at " + std::to_string(rising[k]) + " and " +
                               std::to_string(rising[k + 1]) + " s");
        double width = *fall - rising[k];
        double period = rising[k + 1] - rising[k];
        high += width;
        total += period;
        figures.dutyMin = std::min(figures.dutyMin, width / period);
        figures.dutyMax = std::max(figures.dutyMax, width / period);
        ++figures.cycles;
    }
    figures.duty = high / total;
    return figures;
}

// PHASE

PhaseFigures phaseFigures(const std::vector<double>& referenceRising, const std::vector<double>& clockRising,
                          const Window& window)
{
    PhaseFigures figures;
    double sum = 0;
    for (double reference : referenceRising) {
        if (!window.contains(reference))
            continue;
        auto next = std::lower_bound(clockRising.begin(), clockRising.end(), reference);
        if (next == clockRising.begin() || next == clockRising.end())
            continue;

        // Wrap by the local clock period, so a clock edge just before the reference edge gives a negative error.
        double period = *next - *(next - 1);
        double error = *next - reference;
        if (error > 0.5 * period)
            error -= period;

        figures.referenceTimes.push_back(reference);
        figures.errors.push_back(error);
        sum += error;
        figures.worst = std::max(figures.worst, std::fabs(error));
    }
    if (figures.errors.empty())
        throw MeasureError("no reference rising edge in the window has clock edges on both sides");
    figures.cycles = static_cast<int>(figures.errors.size());
    figures.meanSigned = sum / figures.cycles;
    figures.meanMagnitude = std::fabs(figures.meanSigned);
    return figures;
}

// DNL

DnlFigures dnlFigures(std::vector<double> transitions, double period)
{
    if (!(period > 0) || !std::isfinite(period))
        throw MeasureError("the period must be positive");
    if (transitions.size() < 2)
        throw MeasureError("DNL needs at least two transitions, found " + std::to_string(transitions.size()));
    for (double& time : transitions) {
        time = std::fmod(time, period);
        if (time < 0)
            time += period;
    }
    std::sort(transitions.begin(), transitions.end());

    DnlFigures figures;
    figures.steps = static_cast<int>(transitions.size());
    figures.lsb = period / figures.steps;
    figures.dnlMin = std::numeric_limits<double>::infinity();
    figures.dnlMax = -figures.dnlMin;
    for (std::size_t k = 0; k < transitions.size(); ++k) {
        double width = k + 1 < transitions.size() ? transitions[k + 1] - transitions[k]
                                                  : transitions.front() + period - transitions[k];
        double dnl = width / figures.lsb - 1.0;
        figures.dnl.push_back(dnl);
        figures.dnlMin = std::min(figures.dnlMin, dnl);
        figures.dnlMax = std::max(figures.dnlMax, dnl);
        figures.worst = std::max(figures.worst, std::fabs(dnl));
    }
    return figures;
}

// BUS WORDS

double levelAt(const Trace& trace, double time)
{
    const std::vector<double>& t = *trace.time;
    const std::vector<double>& v = *trace.value;
    if (t.empty() || time < t.front() || time > t.back())
        throw MeasureError(trace.name + " has no sample at " + std::to_string(time) + " s");
    auto after = std::lower_bound(t.begin(), t.end(), time);
    std::size_t i = static_cast<std::size_t>(after - t.begin());
    if (i == 0 || t[i] == time)
        return v[i];
    return v[i - 1] + (time - t[i - 1]) * (v[i] - v[i - 1]) / (t[i] - t[i - 1]);
}

// Bit 0 first. The word is two's complement over all bits, scaled by 2^-fractionBits.
WordFigures wordFigures(const std::vector<Trace>& bits, double threshold, int fractionBits,
                        const std::vector<double>& samplingTimes)
{
    if (bits.empty() || bits.size() > 62)
        throw MeasureError("a word needs 1 to 62 bits");
    if (samplingTimes.empty())
        throw MeasureError("no sampling edge inside the window");
    WordFigures figures;
    double sum = 0;
    for (double time : samplingTimes) {
        long long word = 0;
        for (std::size_t bit = 0; bit < bits.size(); ++bit)
            if (levelAt(bits[bit], time) > threshold)
                word |= 1LL << bit;
        if (word >= 1LL << (bits.size() - 1))
            word -= 1LL << bits.size();
        double value = std::ldexp(static_cast<double>(word), -fractionBits);
        figures.times.push_back(time);
        figures.values.push_back(value);
        sum += value;
    }
    figures.samples = static_cast<int>(figures.values.size());
    figures.minimum = *std::min_element(figures.values.begin(), figures.values.end());
    figures.maximum = *std::max_element(figures.values.begin(), figures.values.end());
    figures.mean = sum / figures.samples;
    return figures;
}

}  // namespace caiven
