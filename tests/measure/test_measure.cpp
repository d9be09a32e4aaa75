#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "extract.hpp"
#include "waveform.hpp"

using namespace caiven;

namespace {

int passed = 0;
int failed = 0;
std::string folder;      // scratch, made at run time
std::string cases;       // tests/cases/measure
std::string tool;        // build/bin/caiven_measure

void check(bool condition, const std::string& name)
{
    if (condition) {
        ++passed;
    } else {
        ++failed;
        std::cout << "FAIL " << name << "\n";
    }
}

void near(double value, double expected, double tolerance, const std::string& name)
{
    bool good = std::fabs(value - expected) <= tolerance;
    if (!good)
        std::cout << "     " << name << ": got " << value << ", expected " << expected << "\n";
    check(good, name);
}

void throws(const std::function<void()>& action, const std::string& name)
{
    bool raised = false;
    try {
        action();
    } catch (const MeasureError&) {
        raised = true;
    }
    check(raised, name);
}

// SIGNALS

constexpr double vdd = 0.7;
constexpr double ramp = 20e-12;
constexpr double step = 1e-12;

// Edge list to a trapezoidal wave, each ramp centred on its edge time.
struct Edges {
    std::vector<double> rising;
    std::vector<double> falling;

    double at(double t) const
    {
        double level = 0;
        double last = -1;
        auto visit = [&](const std::vector<double>& times, double from, double to) {
            for (double edge : times) {
                double start = edge - ramp / 2;
                if (start > t || start < last)
                    continue;
                last = start;
                level = t < edge + ramp / 2 ? from + (to - from) * (t - start) / ramp : to;
            }
        };
        visit(rising, 0, vdd);
        visit(falling, vdd, 0);
        return level;
    }
};

Edges clock(double first, double period, double duty, int cycles)
{
    Edges edges;
    for (int k = 0; k < cycles; ++k) {
        edges.rising.push_back(first + k * period);
        edges.falling.push_back(first + k * period + duty * period);
    }
    return edges;
}

// Writes time and signals in the paired layout (time v1 time v2) or the single-scale one.
std::string write(const std::string& name, const std::vector<Edges>& signals, double stop, bool paired,
                  const std::vector<std::string>& header = {})
{
    std::string path = folder + "/" + name;
    std::ofstream out(path);
    char text[64];
    if (!header.empty()) {
        for (const std::string& word : header)
            out << " " << word;
        out << "\n";
    }
    for (double t = 0; t <= stop + step / 2; t += step) {
        for (std::size_t i = 0; i < signals.size(); ++i) {
            if (i == 0 || paired) {
                std::snprintf(text, sizeof text, " %.8e ", t);
                out << text;
            }
            std::snprintf(text, sizeof text, " %.8e ", signals[i].at(t));
            out << text;
        }
        out << "\n";
    }
    return path;
}

std::map<std::string, double> run(const std::string& arguments, int& status)
{
    std::string command = tool + " " + arguments + " 2>/dev/null";
    std::map<std::string, double> values;
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) {
        status = -1;
        return values;
    }
    char line[256];
    while (std::fgets(line, sizeof line, pipe)) {
        std::istringstream words(line);
        std::string name, equals;
        double value;
        if (words >> name >> equals >> value && equals == "=")
            values[name] = value;
    }
    int raw = pclose(pipe);
    status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    return values;
}

// TESTS

void testLayouts()
{
    Edges fast = clock(50e-12, 400e-12, 0.30, 6);
    Edges slow = clock(80e-12, 800e-12, 0.60, 3);
    Edges third = clock(10e-12, 250e-12, 0.50, 10);

    for (bool paired : {true, false}) {
        std::string tag = paired ? " paired" : " single";
        Waveform waveform = Waveform::read(write(paired ? "paired.txt" : "single.txt", {fast, slow, third}, 2.4e-9, paired));
        check(waveform.singleScale() == !paired, "layout detected" + tag);
        check(waveform.signals() == 3, "three signals" + tag);
        ClockFigures a = clockFigures(crossings(waveform.column("1"), vdd / 2, Slope::rising));
        ClockFigures b = clockFigures(crossings(waveform.column("2"), vdd / 2, Slope::rising));
        ClockFigures c = clockFigures(crossings(waveform.column("3"), vdd / 2, Slope::rising));
        near(a.period, 400e-12, 1e-16, "column 1 period" + tag);
        near(b.period, 800e-12, 1e-16, "column 2 period" + tag);
        near(c.period, 250e-12, 1e-16, "column 3 period" + tag);
        throws([&] { waveform.column("4"); }, "no column 4" + tag);
        throws([&] { waveform.column("0"); }, "no column 0" + tag);
        throws([&] { waveform.column("v(x)"); }, "no names without header" + tag);
    }

    // Single scale with an odd signal count has an even column count, like the paired layout.
    Waveform one = Waveform::read(write("single1.txt", {fast}, 1e-9, false));
    check(one.signals() == 1, "one signal");

    Waveform named = Waveform::read(write("named.txt", {fast, slow}, 2.4e-9, true, {"time", "v(fast)", "time", "v(slow)"}));
    check(!named.singleScale(), "named file is paired");
    near(clockFigures(crossings(named.column("v(slow)"), vdd / 2, Slope::rising)).period, 800e-12, 1e-16,
         "column by name");
}

void testEdges()
{
    Edges wave = clock(100e-12, 400e-12, 0.30, 3);
    Waveform waveform = Waveform::read(write("edges.txt", {wave}, 1.3e-9, false));
    Trace trace = waveform.column("1");

    std::vector<double> rising = crossings(trace, vdd / 2, Slope::rising);
    std::vector<double> falling = crossings(trace, vdd / 2, Slope::falling);
    check(rising.size() == 3 && falling.size() == 3, "edge counts");
    near(rising.at(1), 500e-12, 1e-16, "rising edge time");
    near(falling.at(1), 620e-12, 1e-16, "falling edge time");

    // Quarter of the ramp above the middle is 5 ps after the edge.
    near(crossings(trace, 0.75 * vdd, Slope::rising).at(0), 105e-12, 1e-16, "rising edge at 3/4 swing");
    near(crossings(trace, 0.75 * vdd, Slope::falling).at(0), 215e-12, 1e-16, "falling edge at 3/4 swing");

    near(resolveThreshold("mid", trace, {0, 1.3e-9}), vdd / 2, 1e-12, "mid threshold");
    check(inWindow(rising, {400e-12, 900e-12}).size() == 2, "window keeps its edges");
    throws([&] { resolveThreshold("mid", trace, {1.21e-9, 1.3e-9}); }, "mid of a flat stretch");
    throws([&] { resolveThreshold("0.3V", trace, {0, 1e-9}); }, "threshold with a unit");
}

void testPeriodAndDuty()
{
    // 2.5 GHz at 30 % duty, so a swapped rise and fall reads 70 %
    Edges wave = clock(37e-12, 400e-12, 0.30, 12);
    Waveform waveform = Waveform::read(write("duty30.txt", {wave}, 4.9e-9, true));
    Trace trace = waveform.column("1");
    Window window{0.3e-9, 4.5e-9};

    std::vector<double> rising = inWindow(crossings(trace, vdd / 2, Slope::rising), window);
    std::vector<double> falling = crossings(trace, vdd / 2, Slope::falling);
    ClockFigures figures = clockFigures(rising);
    near(figures.period, 400e-12, 1e-16, "period");
    near(figures.frequency, 2.5e9, 1e3, "frequency");
    check(figures.cycles == 10, "cycles in window");

    DutyFigures duty = dutyFigures(rising, falling);
    near(duty.duty, 0.30, 1e-6, "duty 30 %");
    near(duty.dutyMin, 0.30, 1e-6, "duty min");

    Edges inverse = clock(157e-12, 400e-12, 0.70, 12);
    Waveform other = Waveform::read(write("duty70.txt", {inverse}, 4.9e-9, true));
    Trace otherTrace = other.column("1");
    near(dutyFigures(inWindow(crossings(otherTrace, vdd / 2, Slope::rising), window),
                     crossings(otherTrace, vdd / 2, Slope::falling)).duty,
         0.70, 1e-6, "duty 70 %");

    // Widest and narrowest cycle, in both orders
    for (bool wideFirst : {true, false}) {
        Edges uneven = clock(50e-12, 400e-12, 0.50, 4);
        uneven.falling[1] += wideFirst ? 40e-12 : -20e-12;
        uneven.falling[2] += wideFirst ? -20e-12 : 40e-12;
        Waveform file = Waveform::read(write("uneven.txt", {uneven}, 1.7e-9, false));
        Trace unevenTrace = file.column("1");
        DutyFigures spread = dutyFigures(crossings(unevenTrace, vdd / 2, Slope::rising),
                                         crossings(unevenTrace, vdd / 2, Slope::falling));
        std::string tag = wideFirst ? " (wide first)" : " (narrow first)";
        near(spread.dutyMax, 0.60, 1e-6, "duty max" + tag);
        near(spread.dutyMin, 0.45, 1e-6, "duty min" + tag);
        near(spread.duty, (0.5 + 0.6 + 0.45) / 3, 1e-6, "duty mean" + tag);
    }

    throws([&] { clockFigures({1e-9}); }, "period from one edge");
    throws([&] { clockFigures({}); }, "period from no edge");
    throws([&] { dutyFigures({1e-9, 2e-9}, {}); }, "duty without a falling edge");
    throws([&] { dutyFigures({1e-9}, {1.5e-9}); }, "duty from one rising edge");
}

void testPhase()
{
    // 250 MHz reference against a 2.5 GHz clock, whose edges are offset per reference cycle
    const double reference = 4e-9;
    const double period = 400e-12;
    const int cycles = 6;
    Edges referenceWave = clock(1e-9, reference, 0.5, cycles);

    auto clockWith = [&](const std::vector<double>& offsets) {
        Edges edges;
        for (int k = 0; k < cycles; ++k) {
            for (int j = -2; j < 8; ++j) {
                double edge = 1e-9 + k * reference + offsets[k] + j * period;
                if (edge - ramp > 0 && edge + 0.5 * period + ramp < cycles * reference + 1e-9) {
                    edges.rising.push_back(edge);
                    edges.falling.push_back(edge + 0.5 * period);
                }
            }
        }
        return edges;
    };
    auto measure = [&](const std::string& name, const std::vector<double>& offsets) {
        Waveform waveform = Waveform::read(write(name, {referenceWave, clockWith(offsets)}, cycles * reference + 1e-9, true));
        return phaseFigures(crossings(waveform.column("1"), vdd / 2, Slope::rising),
                            crossings(waveform.column("2"), vdd / 2, Slope::rising), {0, cycles * reference});
    };

    PhaseFigures lead = measure("lead.txt", std::vector<double>(cycles, -30e-12));
    near(lead.meanSigned, -30e-12, 1e-16, "leading clock signed");
    near(lead.meanMagnitude, 30e-12, 1e-16, "leading clock magnitude");
    PhaseFigures lag = measure("lag.txt", std::vector<double>(cycles, 70e-12));
    near(lag.meanSigned, 70e-12, 1e-16, "lagging clock signed");
    near(lag.meanMagnitude, 70e-12, 1e-16, "lagging clock magnitude");
    check(lead.cycles == cycles && lag.cycles == cycles, "one error per reference edge");

    PhaseFigures leadMore = measure("lead70.txt", std::vector<double>(cycles, -70e-12));
    near(leadMore.meanMagnitude, 70e-12, 1e-16, "leading 70 ps magnitude");
    PhaseFigures lagLess = measure("lag30.txt", std::vector<double>(cycles, 30e-12));
    near(lagLess.meanSigned, 30e-12, 1e-16, "lagging 30 ps signed");

    // Wrap at half the clock period
    near(measure("wrap45.txt", std::vector<double>(cycles, 0.45 * period)).meanSigned, 0.45 * period, 1e-16,
         "lag of 0.45 period stays");
    near(measure("wrap55.txt", std::vector<double>(cycles, 0.55 * period)).meanSigned, -0.45 * period, 1e-16,
         "lag of 0.55 period wraps");

    // Mixed lead and lag, in both orders and mirrored
    std::vector<std::vector<double>> mixes = {
        {-30e-12, 70e-12, -30e-12, 70e-12, -30e-12, 70e-12},
        {70e-12, -30e-12, 70e-12, -30e-12, 70e-12, -30e-12},
        {30e-12, -70e-12, 30e-12, -70e-12, 30e-12, -70e-12},
        {-70e-12, 30e-12, -70e-12, 30e-12, -70e-12, 30e-12},
    };
    for (std::size_t m = 0; m < mixes.size(); ++m) {
        PhaseFigures mix = measure("mix.txt", mixes[m]);
        std::string tag = " (mix " + std::to_string(m + 1) + ")";
        near(mix.meanSigned, m < 2 ? 20e-12 : -20e-12, 1e-16, "mixed signed mean" + tag);
        near(mix.meanMagnitude, 20e-12, 1e-16, "mixed magnitude" + tag);
        near(mix.worst, 70e-12, 1e-16, "mixed worst" + tag);
        near(mix.errors.at(0), mixes[m][0], 1e-16, "first cycle error" + tag);
        near(mix.errors.at(1), mixes[m][1], 1e-16, "second cycle error" + tag);
    }

    throws([&] { phaseFigures({1e-9}, {0.5e-9, 1.2e-9}, {2e-9, 3e-9}); }, "no reference edge in window");
    throws([&] { phaseFigures({1e-9}, {1.2e-9, 1.6e-9}, {0, 3e-9}); }, "no clock edge before the reference");
    throws([&] { phaseFigures({1e-9, 2e-9}, {}, {0, 3e-9}); }, "no clock edges");
}

void testDnl()
{
    const double period = 360e-12;
    const double lsb = period / 18;
    for (bool wideFirst : {true, false}) {
        std::vector<double> transitions;
        for (int k = 0; k < 18; ++k)
            transitions.push_back(14 * period + 3e-12 + k * lsb);   // several periods in, so the fold is tested
        // step 3 and step 10 change width; the later transitions move with them
        double first = wideFirst ? 0.25 : -0.4;
        double second = wideFirst ? -0.4 : 0.25;
        for (int k = 4; k < 18; ++k)
            transitions[k] += first * lsb;
        for (int k = 11; k < 18; ++k)
            transitions[k] += second * lsb;
        std::swap(transitions[2], transitions[15]);   // order of entry must not matter
        DnlFigures figures = dnlFigures(transitions, period);
        std::string tag = wideFirst ? " (wide first)" : " (narrow first)";
        check(figures.steps == 18, "18 steps" + tag);
        near(figures.lsb, 20e-12, 1e-18, "lsb" + tag);
        near(figures.dnlMax, 0.25, 1e-9, "dnl max" + tag);
        near(figures.dnlMin, -0.4, 1e-9, "dnl min" + tag);
        near(figures.worst, 0.4, 1e-9, "dnl worst" + tag);
        near(figures.dnl.at(3), first, 1e-9, "dnl of step 4" + tag);
    }
    throws([] { dnlFigures({1e-12}, 1e-9); }, "dnl from one transition");
    throws([] { dnlFigures({1e-12, 2e-12}, 0); }, "dnl with no period");

    // The wrapping step, from the last transition to the first one a period later, is the widest
    std::vector<double> wrap;
    for (int k = 0; k < 18; ++k)
        wrap.push_back(3e-12 + k * lsb - (k > 0 ? 0.5 * lsb : 0.0) + (k > 9 ? 0.2 * lsb : 0.0));
    DnlFigures wrapped = dnlFigures(wrap, period);
    near(wrapped.dnl.at(17), 0.3, 1e-9, "dnl of the wrapping step");
    near(wrapped.dnl.at(0), -0.5, 1e-9, "dnl of the first step");
    near(wrapped.dnl.at(9), 0.2, 1e-9, "dnl of step 10");
    near(wrapped.worst, 0.5, 1e-9, "dnl worst with a narrow first step");
}

// A case file of 18 transitions spread over many periods and out of order, 360 ps period: steps 7, 12 and
// 18 (the wrap) are 26, 11 and 23 ps against a 20 ps LSB.
void testDnlTool()
{
    if (tool.empty())
        return;
    int status = 0;
    auto values = run("dnl " + cases + "/dnl_known.txt 360e-12", status);
    check(status == 0 && values["steps"] == 18, "tool dnl steps");
    near(values["lsb_s"], 20e-12, 1e-18, "tool dnl lsb");
    near(values["dnl_max_lsb"], 0.3, 1e-6, "tool dnl max");
    near(values["dnl_min_lsb"], -0.45, 1e-6, "tool dnl min");
    near(values["dnl_worst_lsb"], 0.45, 1e-6, "tool dnl worst");
    near(values["dnl_7_lsb"], 0.3, 1e-6, "tool dnl step 7");
    near(values["dnl_12_lsb"], -0.45, 1e-6, "tool dnl step 12");
    near(values["dnl_18_lsb"], 0.15, 1e-6, "tool dnl wrapping step");

    run("dnl " + cases + "/dnl_garbled.txt 360e-12", status);
    check(status == 1, "tool dnl garbled file");
    run("dnl " + cases + "/dnl_one.txt 360e-12", status);
    check(status == 1, "tool dnl one transition");
    run("dnl " + folder + "/absent.txt 360e-12", status);
    check(status == 1, "tool dnl missing file");
    run("dnl " + cases + "/dnl_known.txt 0", status);
    check(status == 1, "tool dnl zero period");
    run("dnl " + cases + "/dnl_known.txt", status);
    check(status == 2, "tool dnl without period");
}

void testBadFiles()
{
    throws([] { Waveform::read(folder + "/absent.txt"); }, "missing file");
    throws([] { Waveform::read(cases + "/garbled.txt"); }, "garbled file");
    throws([] { Waveform::read(cases + "/ragged.txt"); }, "ragged file");
    throws([] { Waveform::read(cases + "/truncated.txt"); }, "one row");
    throws([] { Waveform::parse("", "empty"); }, "empty file");
    throws([] { Waveform::parse("0 0\n1e-12 nan\n2e-12 0.1\n", "nan"); }, "not a number");
    throws([] { Waveform::parse("0 0\n2e-12 0.1\n1e-12 0.1\n", "backwards"); }, "time runs backwards");
    throws([] { Waveform::parse("0\n1e-12\n", "time only"); }, "time without value");
    throws([] { Waveform::parse("time v(a)\n0 0\nx y\n1 2\n", "second header"); }, "header after data");
    throws([] { Waveform::parse("time v(a) v(b)\n0 0\n1e-12 1\n", "short header"); }, "header width");
}

void testTool()
{
    if (tool.empty())
        return;
    Edges wave = clock(37e-12, 400e-12, 0.30, 12);
    std::string file = write("tool.txt", {wave, clock(0, 4e-9, 0.5, 2)}, 4.9e-9, false, {"time", "v(clk)", "v(ref)"});
    int status = 0;

    auto values = run("freq " + file + " 'v(clk)' 0.35 0.3e-9 4.5e-9", status);
    check(status == 0 && std::fabs(values["frequency_hz"] - 2.5e9) < 1e3, "tool freq");
    values = run("duty " + file + " 1 mid 0.3e-9 4.5e-9", status);
    check(status == 0 && std::fabs(values["duty_pct"] - 30) < 1e-4 && std::fabs(values["duty_error_pct"] - 20) < 1e-4,
          "tool duty");

    // Named columns and a window that opens mid-cycle, as the duty bench reads a ring record
    std::string ring = write("toolring.txt", {clock(37e-12, 400e-12, 0.55, 12), clock(0, 400e-12, 0.45, 12)}, 4.9e-9,
                             false, {"time", "clk_out", "n0"});
    values = run("duty " + ring + " clk_out 0.35 1.0e-9 1.9e-9", status);
    check(status == 0 && values["cycles"] == 1 && std::fabs(values["duty_pct"] - 55) < 1e-4 &&
              std::fabs(values["duty_error_pct"] - 5) < 1e-4, "tool duty, named column, long high");
    values = run("duty " + ring + " n0 mid 1.0e-9 1.9e-9", status);
    check(status == 0 && std::fabs(values["duty_pct"] - 45) < 1e-4 && std::fabs(values["duty_error_pct"] - 5) < 1e-4,
          "tool duty, named column, short high");
    run("duty " + ring + " clk_out 0.35 1.0e-9 1.5e-9", status);
    check(status == 1, "tool duty, one rising edge in the window");
    run("duty " + folder + "/absent.txt clk_out 0.35 0 1e-9", status);
    check(status == 1, "tool duty, missing file");
    run("duty " + cases + "/garbled.txt 1 0.35 0 1e-9", status);
    check(status == 1, "tool duty, garbled file");
    values = run("phase " + file + " 'v(ref)' 'v(clk)' 0.35 0 4.5e-9", status);
    check(status == 0 && std::fabs(values["phase_error_s"] - 37e-12) < 1e-15, "tool phase, lagging clock");

    std::string leading = write("toollead.txt", {clock(370e-12, 400e-12, 0.5, 12), clock(0, 4e-9, 0.5, 2)}, 4.9e-9, false);
    values = run("phase " + leading + " 2 1 0.35 0 4.5e-9", status);
    check(status == 0 && std::fabs(values["phase_error_s"] - 30e-12) < 1e-15, "tool phase, leading clock magnitude");
    check(std::fabs(values["phase_signed_s"] + 30e-12) < 1e-15, "tool phase, leading clock sign");

    run("freq " + folder + "/absent.txt 1 0.35 0 1e-9", status);
    check(status == 1, "tool missing file");
    run("freq " + cases + "/garbled.txt 1 0.35 0 1e-9", status);
    check(status == 1, "tool garbled file");
    run("freq " + file + " 3 0.35 0 1e-9", status);
    check(status == 1, "tool missing column");
    run("freq " + file + " 1 0.35 0 0.3e-9", status);
    check(status == 1, "tool too few edges");
    run("freq " + file + " 1 0.35", status);
    check(status == 2, "tool short command");
    run("period " + file, status);
    check(status == 2, "tool unknown command");
}

}  // namespace


// Bits of a 5-bit word with 2 fractional bits, constant over each 1 ns clock cycle: -3.25 (10011b = -13 / 4)
// and then +3.5 (01110b = 14 / 4), so a reversed bit order or a lost sign gives other values.
void testWord()
{
    const std::vector<long long> words = {0b10011, 0b01110};
    std::vector<Edges> signals(6);
    signals[0] = clock(0.5e-9, 1e-9, 0.5, 3);
    for (int bit = 0; bit < 5; ++bit) {
        bool previous = false;
        for (std::size_t k = 0; k < words.size(); ++k) {
            bool level = (words[k] >> bit) & 1;
            double change = 0.2e-9 + k * 1e-9;
            if (level && !previous)
                signals[bit + 1].rising.push_back(change);
            if (!level && previous)
                signals[bit + 1].falling.push_back(change);
            previous = level;
        }
    }
    std::string path = write("word.txt", signals, 2.2e-9, false);
    int status = 0;
    auto values = run("word " + path + " 1 mid 0 2.2e-9 2 2 3 4 5 6", status);
    check(status == 0 && values["samples"] == 2, "word samples at falling clock edges");
    near(values["word_1"], -3.25, 1e-12, "word negative value");
    near(values["word_2"], 3.5, 1e-12, "word positive value");
    near(values["word_min"], -3.25, 1e-12, "word minimum");
    near(values["word_max"], 3.5, 1e-12, "word maximum");
    values = run("word " + path + " 1 mid 0 2.2e-9 2 6 5 4 3 2", status);
    check(status == 0 && values["word_1"] != -3.25, "word bit order matters");
    run("word " + path + " 1 mid 0 2.2e-9 2 2 3 4 5 9", status);
    check(status == 1, "word missing bit column fails");
    run("word " + path + " 1 mid 3e-9 4e-9 2 2 3 4 5 6", status);
    check(status == 1, "word with no clock edge fails");
}

int main(int count, char** values)
{
    cases = count > 1 ? values[1] : "tests/cases/measure";
    tool = count > 2 ? values[2] : "";
    char scratch[] = "/tmp/caiven_measure_XXXXXX";
    if (!mkdtemp(scratch)) {
        std::cout << "cannot make a scratch folder\n0 passed, 1 failed\n";
        return 1;
    }
    folder = scratch;

    testLayouts();
    testEdges();
    testPeriodAndDuty();
    testPhase();
    testDnl();
    testWord();
    testBadFiles();
    testTool();
    testDnlTool();

    std::system(("rm -rf " + folder).c_str());
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
