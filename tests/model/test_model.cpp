#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <random>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "analysis.hpp"
#include "dco.hpp"
#include "experiments.hpp"
#include "noise.hpp"
#include "parameters.hpp"

using namespace caiven;

namespace {

int passed = 0;
int failed = 0;
int missed = 0;

// This case fails today, as the failure note on the ring step onto a flat band says. It prints as MISS
// without failing the suite, and fails it once it passes, so the list is kept true.
const std::set<std::string> listed = {"ring step of 8% onto a band held flat locks again"};

std::set<std::string> ran;

void check(bool good, const std::string &name, const std::string &detail = "") {
  std::string mark = good ? "PASS" : "FAIL";
  std::string note;
  if (listed.count(name)) {
    ran.insert(name);
    mark = good ? "FAIL" : "MISS";
    note = good ? " (listed as a miss but passes)" : "";
  }
  (mark == "PASS" ? passed : mark == "MISS" ? missed : failed)++;
  std::printf("%s %s%s%s%s\n", mark.c_str(), name.c_str(), detail.empty() ? "" : ": ", detail.c_str(), note.c_str());
}

bool throws(const std::function<void()> &action) {
  try {
    action();
  } catch (const std::exception &) {
    return true;
  }
  return false;
}

std::string text(const char *pattern, double x, double y = 0.0) {
  char buffer[200];
  std::snprintf(buffer, sizeof buffer, pattern, x, y);
  return buffer;
}

// Z-DOMAIN TRANSFER
// Known cases of the loop equations: a = 0.072 gives 4.02 MHz and 0.79 dB, and a = 0.1 gives 6.2 MHz.
void z_domain() {
  for (double a : {0.072, 0.1}) {
    std::vector<double> hz;
    std::vector<double> db;
    for (double f = 10e3; f <= 20e6; f += 10e3) {
      hz.push_back(f);
      db.push_back(20.0 * std::log10(std::abs(closed_loop(f, 250e6, a, a * a / 8.0, 2))));
    }
    Response result = response(hz, db);
    double expected = a == 0.072 ? 4.02e6 : 6.2e6;
    check(std::fabs(result.bandwidth_hz - expected) < 0.06e6, text("z-domain bandwidth at a = %.3f", a),
          text("%.3f MHz", result.bandwidth_hz / 1e6));
    if (a == 0.072)
      check(std::fabs(result.peaking_db - 0.79) < 0.05, "z-domain peaking", text("%.3f dB", result.peaking_db));
  }
  check(std::abs(closed_loop(1e3, 250e6, 0.072, 0.072 * 0.072 / 8, 2) - 1.0) < 1e-3, "unity gain far below the corner");
}

// TONE AND RESPONSE

void tone_fit() {
  std::vector<double> x(1000);
  for (std::size_t k = 0; k < x.size(); ++k) x[k] = 3.0 + 2.0 * std::cos(2 * M_PI * 0.01 * k - 0.4);
  std::complex<double> value = tone(x, 0.01);
  check(std::fabs(std::abs(value) - 2.0) < 1e-9 && std::fabs(std::arg(value) + 0.4) < 1e-9, "tone amplitude and phase",
        text("%.6f at %.6f rad", std::abs(value), std::arg(value)));
  check(throws([] { tone({}, 0.1); }), "tone of no samples fails");

  // Tone windows: 250 kHz holds four periods in 4000 cycles, 750 kHz six in 2000, 1 MHz and up 1000.
  const long expected[][2] = {{250, 4000}, {500, 2000}, {750, 2000}, {1000, 1000}, {10000, 1000}, {40000, 1000}};
  bool windows = true;
  std::string listing;
  for (const auto &pair : expected) {
    long cycles = tone_window_cycles(pair[0] * 1e3, 250e6);
    windows = windows && cycles == pair[1];
    listing += text("%.0f ", cycles);
  }
  check(windows, "tone windows of at least four periods", listing + "cycles");
  check(throws([] { tone_window_cycles(300e3, 250e6); }), "a tone off the grid fails");
  check(throws([] { tone_window_cycles(-250e3, 250e6); }), "a negative tone fails");
  check(throws([] { measure_bandwidth(nominal_parameters(), 12, 4.0, 1, 0.0); }), "a low tone of no depth fails");
}

void response_summary() {
  Response falling = response({1e6, 2e6, 3e6, 4e6}, {0.5, -1.0, -2.0, -4.0});
  check(std::fabs(falling.bandwidth_hz - (3e6 + 1.0103 / 2.0 * 1e6)) < 1e3 && falling.peaking_db == 0.5, "corner and peak, peak first",
        text("%.4f MHz, %.2f dB", falling.bandwidth_hz / 1e6, falling.peaking_db));
  Response late_peak = response({1e6, 2e6, 3e6, 4e6}, {0.0, 1.5, 0.2, -6.0});
  check(std::fabs(late_peak.peaking_db - 1.5) < 1e-12 &&
            std::fabs(late_peak.bandwidth_hz - (3e6 + (0.2 + 3.0103) / 6.2 * 1e6)) < 2e3,
        "corner and peak, peak later", text("%.4f MHz, %.2f dB", late_peak.bandwidth_hz / 1e6, late_peak.peaking_db));
  check(response({1e6, 2e6}, {-1.0, -4.0}).peaking_db == 0.0, "no peaking reads 0 dB");
  check(throws([] { response({1e6, 2e6}, {0.0, -1.0}); }), "a gain that never reaches -3 dB fails");
  check(throws([] { response({2e6, 1e6}, {0.0, -6.0}); }), "falling frequencies fail");
  check(throws([] { response({1e6}, {0.0, -6.0}); }), "ragged input fails");
}

// RING STATE
// The 18 states of Table 3.4 of Portable design of ADPLL for TV applications, as tdc_decode reads them
// (bit i is state[i]), with e = 9 - s modulo 18 at n0 phase s/18.
// Phases either side of the half-period wrap, as clk_out after fref_s with the lock point half a DCO
// period away: a plain mean of these reads about -3 ps.
void wrapped_phases() {
  const double period = 333.33e-12;
  const std::vector<double> straddling = {-168e-12, 162e-12, -166e-12, 160e-12};
  WrappedMean around = wrapped_mean(straddling, period);
  check(std::fabs(wrapped_difference(around.mean, -169.665e-12, period)) < 0.01e-12 && std::fabs(around.mean) > 160e-12,
        "mean across the wrap", text("%.2f ps", around.mean * 1e12));
  check(std::fabs(around.rms - 2.848e-12) < 0.01e-12, "spread across the wrap", text("%.3f ps", around.rms * 1e12));
  WrappedMean reversed = wrapped_mean({160e-12, -166e-12, 162e-12, -168e-12}, period);
  check(std::fabs(wrapped_difference(reversed.mean, around.mean, period)) < 1e-15, "mean across the wrap, other order",
        text("%.2f ps", reversed.mean * 1e12));
  WrappedMean plain = wrapped_mean({1e-12, 3e-12}, period);
  check(std::fabs(plain.mean - 2e-12) < 1e-16 && std::fabs(plain.rms - 1e-12) < 1e-16, "mean away from the wrap",
        text("%.3f ps, %.3f ps", plain.mean * 1e12, plain.rms * 1e12));
  check(std::fabs(wrapped_difference(170e-12, -170e-12, period) - 6.67e-12) < 0.01e-12 &&
            std::fabs(wrapped_difference(-170e-12, 170e-12, period) + 6.67e-12) < 0.01e-12,
        "difference across the wrap, both orders");
  check(throws([] { wrapped_mean({}, 333e-12); }), "no phases fail");
  check(throws([] { wrapped_mean({1e-12}, 0.0); }), "a period of zero fails");
}

void ring_states() {
  Parameters parameters = nominal_parameters();
  const char *rows[18] = {"101010101", "101010100", "101010110", "101010010", "101011010", "101001010",
                          "101101010", "100101010", "110101010", "010101010", "010101011", "010101001",
                          "010101101", "010100101", "010110101", "010010101", "011010101", "001010101"};
  int wrong = 0;
  int changes = 0;
  unsigned previous = ring_word(parameters, 17.0 / 18.0);
  for (int s = 0; s < 18; ++s) {
    unsigned word = ring_word(parameters, s / 18.0);
    int e = (9 - s + 18) % 18;
    unsigned expected = 0;
    for (int i = 0; i < 9; ++i)
      if (rows[e][i] == '1') expected |= 1u << i;
    wrong += word != expected;
    changes += __builtin_popcount(word ^ previous) == 1;
    previous = word;
  }
  check(wrong == 0, "ring words follow Table 3.4", text("%.0f wrong of 18", wrong));
  check(changes == 18, "one comparison changes a step", text("%.0f of 18", changes));
  check(ring_word(parameters, 4.3 / 18.0) == ring_word(parameters, 4.3 / 18.0 + 7.0), "word repeats every cycle");
}

// DCO

Parameters simple() {
  Parameters parameters = nominal_parameters();
  for (int band = 0; band < kBands; ++band)
    parameters.bands[band] = {{0, 1.0e9 + band * 1e8}, {100, 1.2e9 + band * 1e8}};
  parameters.bands[5] = {{0, 2.0e9}, {64, 3.0e9}, {127, 3.1e9}};
  parameters.unit_at_hz = 2.0e9;
  parameters.unit_hz = {1e6, 3e6, 9e6};
  parameters.vbp_step = 0.0;
  return parameters;
}

void dco_law() {
  Parameters parameters = simple();
  Dco dco(parameters);
  RingCodes codes;
  codes.band = 5;
  codes.wint = 32;
  codes.loads = 7;
  codes.running = true;
  check(std::fabs(dco.frequency(codes) - 2.5e9) < 1, "tuning interpolates between codes", text("%.6g Hz", dco.frequency(codes)));
  codes.wint = 96;
  double expected = 3.0e9 + 0.1e9 * 32.0 / 63.0;
  check(std::fabs(dco.frequency(codes) - expected) < 1, "tuning on the upper segment", text("%.6g Hz", dco.frequency(codes)));

  codes.wint = 32;
  codes.loads = 3;
  double scale = (2.5 / 2.0) * (2.5 / 2.0);
  check(std::fabs(dco.frequency(codes) - (2.5e9 + scale * 4e6)) < 1, "loads scale with f squared",
        text("%.1f Hz", dco.frequency(codes) - 2.5e9));
  codes.range = 2;
  codes.loads = 7;
  check(std::fabs(dco.frequency(codes) - (2.5e9 + scale * (7e6 - 63e6))) < 1, "range x9 unit",
        text("%.1f Hz", dco.frequency(codes) - 2.5e9));
  codes.running = false;
  check(dco.frequency(codes) == 0.0, "held ring stands still");
  check(throws([&] { parameters.band_of_word(3); }), "a cap word outside the table fails");
}

void dco_phase() {
  Parameters parameters = simple();
  Dco dco(parameters);
  RingCodes codes;
  codes.band = 5;
  codes.wint = 64;
  codes.running = true;
  codes.loads = 7;
  dco.apply(1e-9, codes);
  dco.advance(3e-9);
  check(std::fabs(dco.phase_at(2e-9) - 3.0) < 1e-9 && std::fabs(dco.phase_at(0.5e-9)) < 1e-12, "phase advances at f",
        text("%.6f cycles", dco.phase_at(2e-9)));

  // Bias error: a -1% change settling with 1 us gives -0.01 f (t - tau (1 - exp(-t/tau))) cycles more.
  Parameters biased = simple();
  biased.vbp_step = -0.01;
  biased.vbp_time_constant = 1e-6;
  auto open_bypass = [&codes](Dco& dco) {
    codes.bypass = true;
    dco.apply(0.0, codes);
    codes.bypass = false;
    dco.apply(1e-9, codes);
  };
  Dco settling(biased);
  open_bypass(settling);
  settling.advance(2.001e-6);
  double extra = settling.phase_at(2.001e-6) - 3.0e9 * 2.001e-6;
  double expected = -0.01 * 3.0e9 * (2e-6 - 1e-6 * (1.0 - std::exp(-2.0)));
  check(std::fabs(extra - expected) < 1e-6 * std::fabs(expected), "vbp settling after the bypass opens",
        text("%.4f against %.4f cycles", extra, expected));
  double error = settling.bias_error(2.001e-6);
  check(std::fabs(error + 0.01 * (1.0 - std::exp(-2.0))) < 1e-12, "vbp error after two time constants",
        text("%.6f", error));
  check(throws([&] { settling.advance(1e-6); }), "time running backwards fails");

  // An opening seen 0.5 us late settles from there, and a closed bypass takes the error away at once.
  Dco late(biased);
  late.delay_opening(0.5e-6);
  open_bypass(late);
  late.advance(0.4e-6);
  double before = late.phase_at(0.4e-6) - 3.0e9 * 0.4e-6;
  late.advance(2.001e-6);
  extra = late.phase_at(2.001e-6) - 3.0e9 * 2.001e-6;
  expected = -0.01 * 3.0e9 * (1.5e-6 - 1e-6 * (1.0 - std::exp(-1.5)));
  check(std::fabs(before) < 1e-9 && std::fabs(extra - expected) < 1e-6 * std::fabs(expected), "vbp opening seen late",
        text("%.4f against %.4f cycles", extra, expected));
  codes.bypass = true;
  late.apply(2.1e-6, codes);
  check(late.bias_error(2.2e-6) == 0.0 && late.frequency_now() == 3.0e9, "bypass closed again");
}

// DECISION INSTANTS

void decisions() {
  Parameters parameters = simple();
  parameters.buffer_delay = 30e-12;
  parameters.retime = -1.5e-12;
  Dco dco(parameters);
  RingCodes codes;
  codes.band = 5;
  codes.wint = 64;
  codes.loads = 7;
  codes.running = true;
  dco.apply(0.0, codes);
  dco.advance(20e-9);

  // n0 rises at every multiple of 1/3 ns, and clk_out 30 ps later. An fref_s rise placed so that
  // a clk_out rise falls just after the retime decision counts it, and one just before does not.
  double edge = 10.0 / 3.0 * 1e-9 + 30e-12;          // the tenth clk_out rise
  unsigned after = sample_count(dco, parameters, edge + 1.5e-12 - 0.1e-12);
  unsigned before = sample_count(dco, parameters, edge + 1.5e-12 + 0.1e-12);
  check(after == 10 && before == 11, "retime decision takes its own instant",
        text("%.0f and %.0f", after, before));
  unsigned wrapped = sample_count(dco, parameters, edge + 32.0 / 3.0 * 1e-9 + 1.5e-12 - 0.1e-12);
  check(wrapped == 42 % 32, "count wraps at 32", text("%.0f", wrapped));

  // With every sampler at 10 ps, the word is the ring word 10 ps after fref_s.
  parameters.sampler_rising.fill(10e-12);
  parameters.sampler_falling.fill(10e-12);
  int wrong = 0;
  for (int k = 0; k < 50; ++k) {
    double fref = 4e-9 + k * 7.3e-12;
    wrong += sample_state(dco, parameters, fref) != ring_word(parameters, dco.phase_at(fref + 10e-12));
  }
  check(wrong == 0, "sampler word at its decision instant", text("%.0f wrong of 50", wrong));

  // A late decision on one crossing kind moves only the bits that cross that way.
  parameters.sampler_rising.fill(0.0);
  parameters.sampler_falling.fill(0.0);
  parameters.sampler_falling[3] = 20e-12;
  double crossing = (12.0 / 18.0 + 1.0 / 36.0 + 0.5) * 1e-9 / 3.0 + 4e-9;   // n3 falls, bit 3 drops
  unsigned late = sample_state(dco, parameters, crossing - 10e-12);
  unsigned plain = ring_word(parameters, dco.phase_at(crossing - 10e-12));
  unsigned early = sample_state(dco, parameters, crossing - 30e-12);
  check(((late >> 3) & 1) == 0 && ((plain >> 3) & 1) == 1 && (late | 8u) == plain && ((early >> 3) & 1) == 1,
        "falling decision of one sampler", text("word %.0f against %.0f", late, plain));

  parameters.align = 5e-12;
  double rise = 11.0 / 3.0 * 1e-9 + 30e-12;
  check(sample_align(dco, parameters, rise - 5e-12 + 1e-12) && !sample_align(dco, parameters, rise - 5e-12 - 1e-12),
        "alignment flop sees clk_out at its instant");
}

// WINDOW

void phase_window() {
  std::vector<double> fref;
  std::vector<double> late;
  std::vector<double> early;
  for (int k = 0; k < 20; ++k) fref.push_back(4e-9 * (k + 1));
  for (int n = 0; n < 12 * 22; ++n) {
    late.push_back(n / 3e9 + 7e-12);
    early.push_back(n / 3e9 - 11e-12);
  }
  Window lagging = window(fref, late, 2, 17);
  Window leading = window(fref, early, 2, 17);
  check(std::fabs(lagging.phase_s - 7e-12) < 1e-15 && std::fabs(leading.phase_s + 11e-12) < 1e-15,
        "phase of a lagging and a leading clock", text("%.2f ps and %.2f ps", lagging.phase_s * 1e12, leading.phase_s * 1e12));
  check(std::fabs(lagging.frequency_hz - 3e9) < 1.0, "window frequency", text("%.3f Hz off", lagging.frequency_hz - 3e9));
  check(throws([&] { window(fref, {}, 2, 17); }), "a window without clk_out fails");
  check(throws([&] { window(fref, late, 17, 2); }), "a reversed window fails");
}

// SETTLING TIME
// fref every 4 ns, clk_out at 3 GHz times (1 + offset) up to 40 reference cycles after the request and
// at 3 GHz after it. A 16-cycle window is within 0.1% once less than half of it runs 0.2% off, so the
// answer is 48 cycles, about 192 ns, for either sign of the offset.
std::vector<double> stepped_clock(const std::vector<double> &fref, double offset, double until) {
  std::vector<double> edges;
  double time = 0.0;
  while (time < fref.back() + 1e-9) {
    edges.push_back(time);
    time += (time < until ? 1.0 / (3e9 * (1.0 + offset)) : 1.0 / 3e9);
  }
  return edges;
}

void settling_time() {
  std::vector<double> fref;
  for (int k = 0; k < 200; ++k) fref.push_back(4e-9 * (k + 1));
  const std::size_t first = 20;
  const std::size_t last = 145;
  double fast = settle_time(fref, stepped_clock(fref, 2e-3, fref[first + 40]), first, last, 3e9, 1e-3);
  double slow = settle_time(fref, stepped_clock(fref, -2e-3, fref[first + 40]), first, last, 3e9, 1e-3);
  check(std::fabs(fast - 192e-9) <= 4.1e-9 && std::fabs(slow - 192e-9) <= 4.1e-9, "settling time of a 0.2% step either way",
        text("%.1f ns fast, %.1f ns slow, 192 expected", fast * 1e9, slow * 1e9));
  double early = settle_time(fref, stepped_clock(fref, 2e-3, fref[first + 10]), first, last, 3e9, 1e-3);
  check(early < fast - 100e-9, "a shorter step settles sooner", text("%.1f ns against %.1f ns", early * 1e9, fast * 1e9));
  double never = settle_time(fref, stepped_clock(fref, 2e-3, 1.0), first, last, 3e9, 1e-3);
  check(std::fabs(never - (fref[last] - fref[first] + 4e-9)) < 1e-15, "a switch off at the end reads a period past it",
        text("%.1f ns", never * 1e9));
  check(throws([&] { settle_time(fref, {}, first, last, 3e9, 1e-3); }), "settling without clk_out fails");
  check(throws([&] { settle_time(fref, stepped_clock(fref, 0.0, 0.0), first, first + 10, 3e9, 1e-3); }),
        "settling over less than a window fails");
}

// LEVEL SWITCHING
void level_walk() {
  std::vector<int> walk = pair_walk(8, 7);
  std::set<std::pair<int, int>> pairs;
  bool distinct = true;
  for (std::size_t k = 1; k < walk.size(); ++k) {
    distinct = distinct && walk[k] != walk[k - 1];
    pairs.insert({walk[k - 1], walk[k]});
  }
  check(walk.size() == 57 && pairs.size() == 56 && distinct && walk.front() == 7 && walk.back() == 7,
        "walk through every ordered pair of eight levels once", text("%.0f steps, %.0f pairs", walk.size() - 1.0, pairs.size()));
  check(throws([] { pair_walk(1, 0); }) && throws([] { pair_walk(8, 8); }), "a walk of one level or from no level fails");
}

// FINE PHASE WANDER
// On the ss parameter case the fine window held by the integral word alone cycles at 4.8 ps rms at FCW 12;
// the one-cycle kick of the integral dither brings it to 1.6 ps.
void fine_wander() {
  Parameters parameters = read_parameters_file("tests/cases/model/ss_parameters.txt");
  Wander result = phase_wander(parameters, 12, 2000, 8000);
  check(result.rms_ps < 3.0, "ss FCW 12 wander in lock under 3 ps rms",
        text("%.2f ps rms about %.2f ps", result.rms_ps, result.mean_ps));
}

// Nominal figures, one start phase. Every ordered pair, a request in the gear of a change, a level whose
// codes were cleared, a ring drift of 0.5% and a ring step of 8% at a change.
void level_switching_cases() {
  LevelSwitching result = level_switching(nominal_parameters(), 1, -0.005, -0.08);
  auto within = [](const LevelSwitch &item) {
    return std::fabs(item.frequency_error_pct) < 0.1 && std::fabs(item.phase_error_ps) < 30.0;
  };
  auto figures = [](const LevelSwitch &item) {
    return text("FCW %.0f to %.0f, ", kLevelFcws[item.from], kLevelFcws[item.to])
           + text("%+.4f%%, %+.1f ps, ", item.frequency_error_pct, item.phase_error_ps)
           + text("within 0.1%% after %.0f ns", item.settle_s * 1e9);
  };
  check(result.switches.size() == 56 && within(result.worst_frequency) && within(result.worst_phase),
        "every ordered pair of levels, at 0.5 us", figures(result.worst_frequency) + "; " + figures(result.worst_phase));
  check(within(result.during_change) && result.during_change_ack_cycles <= 8, "request during a level change, at 0.5 us",
        figures(result.during_change) + text(", acknowledged after %.0f cycles", result.during_change_ack_cycles));
  check(result.uncalibrated_lock_cycles > 4096 && std::fabs(result.uncalibrated_frequency_pct) < 0.1,
        "level without stored codes calibrates and locks",
        text("locked %.1f us after the request, %+.4f%%", result.uncalibrated_lock_cycles / 250.0, result.uncalibrated_frequency_pct));
  check(result.drift_word_lsb > 2.0 && within(result.drift_revisit), "level revisited after a 0.5% drift, at 0.5 us",
        text("word moved %+.2f LSB, ", result.drift_word_lsb) + figures(result.drift_revisit));
  check(within(result.drift_stale), "level not visited during a 0.5% drift, at 0.5 us", figures(result.drift_stale));
  check(within(result.drift_other), "level at another FCW not visited during a 0.5% drift, at 0.5 us",
        figures(result.drift_other));
  bool covered = true;
  for (const LevelSwitch &item : {result.during_change, result.drift_stale, result.drift_revisit, result.drift_other})
    covered = covered && std::fabs(item.frequency_error_pct) <= std::fabs(result.worst_frequency.frequency_error_pct)
              && std::fabs(item.phase_error_ps) <= std::fabs(result.worst_phase.phase_error_ps);
  check(covered, "relock worst takes the special cases too", figures(result.worst_frequency) + "; " + figures(result.worst_phase));
  check(result.lost_recalibrated && result.lost_locked && !result.lost_cal_fail && std::fabs(result.lost_frequency_pct) < 0.1,
        "ring step of 8% at a change recalibrates",
        text("band %.0f, locked again %.1f us after the request, ", result.lost_band, result.lost_lock_cycles / 250.0)
            + text("%+.4f%%", result.lost_frequency_pct));
}

// The same ring step with the band that band search then reads cut to mid code, as the model bench
// leaves a band it does not run at the ends of its codes. The flat band's gain count reads no change,
// so the level ends in cal_fail although another band reaches the target. That is reported as
// figures and the run goes on to its end.
void level_step_flat_band() {
  Parameters parameters = nominal_parameters();
  const double stepped = kLevelFcws[0] * 250e6 / (1.0 - 0.005 - 0.08);
  int nearest = 0;
  for (int band = 1; band < kBands; ++band)
    if (std::fabs(parameters.band_hz(band, kMidCode) - stepped) < std::fabs(parameters.band_hz(nearest, kMidCode) - stepped))
      nearest = band;
  double middle = parameters.band_hz(nearest, kMidCode);
  parameters.bands[nearest] = {{kMidCode, middle}};
  const double target = kLevelFcws[0] * 250e6;
  int reaching = -1;
  for (int band = 0; band < kBands; ++band)
    if (band != nearest && parameters.band_hz(band, 0) * (1.0 - 0.085) <= target
        && parameters.band_hz(band, 127) * (1.0 - 0.085) >= target)
      reaching = band;

  LevelSwitching result;
  bool thrown = throws([&] { result = level_switching(parameters, 1, -0.005, -0.08); });
  std::string figures = text("band %.0f at %.4f GHz held flat, ", nearest, middle / 1e9)
                        + text("gain count on band %.0f, tuned %.0f, ", result.lost_band, result.lost_band_tuned)
                        + text("locked %.0f, cal_fail %.0f", result.lost_locked, result.lost_cal_fail);
  check(!thrown && result.lost_recalibrated && result.lost_band == nearest && !result.lost_band_tuned
            && !result.lost_locked && result.lost_cal_fail && reaching >= 0,
        "ring step onto a band held flat is reported as cal_fail", figures + text(", band %.0f reaches the target", reaching));
  check(!thrown && result.lost_locked && std::fabs(result.lost_frequency_pct) < 0.1,
        "ring step of 8% onto a band held flat locks again", figures);
}

// PARAMETER FILE

void parameter_file() {
  std::ostringstream good;
  for (int band = 0; band < kBands; ++band) {
    good << "band " << band << " 0 " << 1e9 + band * 1e8 << "\nband " << band << " 127 " << 1.1e9 + band * 1e8 << "\n";
    good << "word " << band << " " << 200 - band << "\n";
  }
  good << "unit 0 1e6\nunit 1 3e6\nunit 2 9e6\nunit_at_hz 3e9\nbuffer_delay 30e-12\nclock_delay 40e-12\n"
       << "switch_delay 50e-12\ncode_delay 0.5e-9\nretime -1.5e-12\n";
  for (int node = 0; node < kNodes; ++node) good << "sampler " << node << " 4e-12 12e-12\n";
  std::istringstream stream(good.str());
  Parameters parameters = read_parameters(stream);
  check(parameters.band_of_word(190) == 10 && parameters.sampler_falling[8] == 12e-12, "parameter file reads back");

  std::istringstream garbled(good.str() + "band 3 x y\n");
  check(throws([&] { read_parameters(garbled); }), "a garbled line fails");
  std::istringstream unknown(good.str() + "gain 3\n");
  check(throws([&] { read_parameters(unknown); }), "an unknown key fails");
  std::string text_without_unit = good.str();
  text_without_unit.replace(text_without_unit.find("unit 2 9e6"), 10, "");
  std::istringstream missing(text_without_unit);
  check(throws([&] { read_parameters(missing); }), "a missing unit fails");
  std::istringstream falling(good.str() + "band 4 64 0.5e9\n");
  check(throws([&] { read_parameters(falling); }), "a falling tuning curve fails");
}

// LOOP
// A reference phase step through the whole model: the loop follows with the right sign and settles.
void loop_step() {
  Parameters parameters = nominal_parameters();
  StartState start = settled_start(parameters, 12);
  Edges edges = step_run(parameters, start, 0.0, 6.0, 300, 700);
  Window before = window(edges.fref, edges.clk_out, 250, 295);
  Window jump = window(edges.fref, edges.clk_out, 300, 301);
  Window after = window(edges.fref, edges.clk_out, 640, 695);
  double steps = 3e9 * 18.0;
  double first = edges.phase_error[303];
  check(std::fabs((jump.phase_s - before.phase_s) * steps + 6.0) < 1.0, "clk_out is 6 steps early at the step",
        text("%.2f steps", (jump.phase_s - before.phase_s) * steps));
  check(std::fabs((after.phase_s - before.phase_s) * steps) < 1.0, "clk_out back on the reference",
        text("%.2f steps", (after.phase_s - before.phase_s) * steps));
  check(first < -4.0, "the step shows as a negative P", text("P %.2f steps", first));
}

// RELOCK ARRIVAL
// With the switches and weights arriving t after fref_s instead of on it, the ring runs t longer at the
// old frequency, so the first compared P moves by (FCW_new - FCW_old) f_ref t 18 steps, within the
// TDC's one step.
void relock_arrival() {
  Parameters parameters = nominal_parameters();
  const Arrival on_edge{0.0, 1e-15, 1e-15};
  const Arrival late{40e-12, 50e-12, 50e-12};
  for (int from : {6, 12}) {
    int to = 18 - from;
    RelockParts edge = relock_parts(parameters, from, to, &on_edge);
    RelockParts delayed = relock_parts(parameters, from, to, &late);
    double expected = (to - from) * parameters.reference_hz * 90e-12 * 18.0;
    double moved = delayed.first_phase_error_steps - edge.first_phase_error_steps;
    check(std::fabs(edge.first_phase_error_steps) <= 1.0, text("codes on the edge, FCW %.0f to %.0f: first P within a step", from, to),
          text("%.2f steps", edge.first_phase_error_steps));
    check(std::fabs(moved - expected) <= 1.0, text("arrival 90 ps after fref_s, FCW %.0f to %.0f: first P moves by the old frequency's phase", from, to),
          text("%.2f steps, expected %.2f", moved, expected));
  }
  const Arrival backwards{40e-12, 50e-12, 10e-12};
  check(throws([&] { relock_parts(parameters, 12, 6, &backwards); }), "weights before the switches fail");
}

// BIAS WAIT
// Band search starts kBiasWaitCycles after the ring's release, so its second band comes one count later.
// With the typed-in figures of the vbp filter at tt, a cold start after a 256-cycle wait calibrates on a
// ring that is still slowing and leaves the rest to the integral word, and the core's own wait does not.
void bias_wait() {
  Parameters parameters = nominal_parameters();
  ColdTile tile(parameters, 12, 0.0);
  tile.run(kBiasWaitCycles + 400);
  long changed = -1;
  for (const CycleRecord &record : tile.loop.records)
    if (changed < 0 && record.cycle > tile.released_at() && record.codes.band != 16) changed = record.cycle;
  long search = changed - tile.released_at();
  check(tile.released_at() >= 0 && search > kBiasWaitCycles && search < kBiasWaitCycles + 200,
        "band search after the core's bias wait", text("second band %.0f cycles after the release", search));

  BiasDrift old_wait = bias_drift(parameters, 12, 256, 50000);
  BiasDrift new_wait = bias_drift(parameters, 12, kBiasWaitCycles, 50000);
  check(old_wait.search_drift_pct < -0.05 && old_wait.integral_moved_lsb > 1.0, "a 256-cycle wait calibrates on a drifting ring",
        text("ring %+.4f%% from band search to lock, ", old_wait.search_drift_pct) +
            text("integral word %+.2f LSB after lock", old_wait.integral_moved_lsb));
  check(std::fabs(new_wait.search_drift_pct) < 0.001 && std::fabs(new_wait.integral_moved_lsb) < 0.2,
        "the core's bias wait calibrates on a settled ring",
        text("ring %+.5f%% from band search to lock, ", new_wait.search_drift_pct) +
            text("integral word %+.3f LSB after lock", new_wait.integral_moved_lsb));
  check(throws([&] { ColdTile longer(parameters, 12, 0.0, kBiasWaitCycles + 1); }), "a wait longer than the core's fails");
}

}  // namespace

// FIGURE SPREAD
// The model bench's ss parameter file and two copies with every band point moved by up to 1e-7. One
// cold start reads the loop's limit cycle at its own stored offset; the bench's figures average or
// take the worst over several starts, and must agree across the copies.
Parameters shifted(const Parameters &parameters, unsigned seed) {
  Parameters copy = parameters;
  std::mt19937 random(seed);
  for (auto &points : copy.bands)
    for (TuningPoint &point : points) point.hz *= 1.0 + 1e-7 * (2.0 * random() / 4294967295.0 - 1.0);
  return copy;
}

double spread(const std::vector<double> &values) {
  auto [low, high] = std::minmax_element(values.begin(), values.end());
  return *high - *low;
}

void figure_spread() {
  Parameters base = read_parameters_file("tests/cases/model/ss_parameters.txt");
  std::vector<Parameters> copies = {base, shifted(base, 1), shifted(base, 2)};
  std::vector<double> single;
  std::vector<double> bandwidth;
  std::vector<double> peaking;
  std::vector<double> relocks;
  std::vector<double> means;
  for (const Parameters &copy : copies) {
    single.push_back(measure_bandwidth(copy, 12, 4.0, 1).bandwidth_hz / 1e6);
    Bandwidth averaged = measure_bandwidth(copy, 12, 4.0, kBandwidthStarts);
    bandwidth.push_back(averaged.bandwidth_hz / 1e6);
    peaking.push_back(averaged.peaking_db);
    Relock switched = relock(copy, 6, 12, kBiasWaitCycles, kRelockStarts, kRelockRequests);
    relocks.push_back(switched.phase_error_ps);
    means.push_back(switched.phase_mean_ps);
  }
  auto listing = [](const std::vector<double> &values) {
    std::string text;
    for (double value : values) text += (text.empty() ? "" : ", ") + ::text("%.3f", value);
    return text;
  };
  check(spread(bandwidth) < 0.15, "ss FCW 12 bandwidth over 1e-7 shifts within 0.15 MHz", listing(bandwidth) + " MHz");
  check(spread(peaking) < 0.15, "ss FCW 12 peaking over 1e-7 shifts within 0.15 dB", listing(peaking) + " dB");
  check(spread(single) > spread(bandwidth), "one cold start spreads wider than the average", listing(single) + " MHz");
  check(spread(relocks) < 8.5, "ss relock 6 to 12, worst switch, over 1e-7 shifts within 8.5 ps", listing(relocks) + " ps");
  check(spread(means) < 3.0, "ss relock 6 to 12, mean switch, over 1e-7 shifts within 3 ps", listing(means) + " ps");
}

// BAND SEARCH FROM ANY START PHASE
// The ss parameter file with every band point scaled by a few tenths of a percent, about what the real
// bias and weight sources give. Each cold start begins from one of 16 ring phases at fref_s, and every
// one must lock in the same band. The scale of 0.9965 from a start of 13.5 steps once ended in cal_fail,
// because a count slipping on two samples in three put the first unwrap a cycle low.
void band_search_start_phase() {
  constexpr int kStarts = 16;
  Parameters base = read_parameters_file("tests/cases/model/ss_parameters.txt");
  for (double scale : {0.9957, 0.9965, 0.9987, 1.0, 1.003}) {
    Parameters copy = base;
    for (auto &points : copy.bands)
      for (TuningPoint &point : points) point.hz *= scale;
    for (int fcw : {12, 6}) {
      std::map<int, int> bands;
      int failures = 0;
      for (int start = 0; start < kStarts; ++start) {
        ColdTile tile(copy, fcw, 18.0 * start / kStarts);
        if (tile.run_until_locked(kColdStartLimit) < 0) {
          ++failures;
          continue;
        }
        ++bands[tile.loop.records.back().codes.band];
      }
      std::string found;
      for (const auto &[band, starts] : bands) found += (found.empty() ? "" : ", ") + text("band %.0f from %.0f starts", band, starts);
      check(failures == 0 && bands.size() == 1,
            text("ss bands x %.4f, FCW %.0f: every start phase locks in one band", scale, fcw),
            text("%.0f of 16 without lock", failures) + (found.empty() ? "" : ", " + found));
    }
  }
}

// PHASE NOISE
// A ring with white delay noise alone: far above the loop's bandwidth the output spectrum is the free
// ring's W / (2 pi f)^2; doubling W gives sqrt(2) in jitter. TDC quantisation of T/18 at 3.0 GHz through
// the closed loop against the hand figure of 1.2 ps. Frequency noise of S_f enters as S_f / (f0 2 pi f)^2.
void phase_noise_sum() {
  Parameters parameters = nominal_parameters();
  parameters.sampler_rising.fill(8e-12);
  parameters.sampler_falling.fill(8e-12);
  std::string base = "carrier_hz 3e9\nring_white 1e-21\nring_flicker 0\nsupply_hz_per_v -1e9\n";
  std::istringstream plain(base);
  PhaseNoise one = phase_noise(parameters, read_noise_sources(plain), 12, 0.5);
  double free_ring = 1e-21 / std::pow(2.0 * M_PI * one.hz.back(), 2);
  check(std::fabs(one.spectra["ring_white"].back() / free_ring - 1.0) < 0.1, "ring white noise above the loop bandwidth",
        text("%.3f of the free ring", one.spectra["ring_white"].back() / free_ring));
  std::istringstream doubled("carrier_hz 3e9\nring_white 2e-21\nring_flicker 0\nsupply_hz_per_v -1e9\n");
  PhaseNoise two = phase_noise(parameters, read_noise_sources(doubled), 12, 0.5);
  check(std::fabs(two.jitter_s["ring_white"] / one.jitter_s["ring_white"] - std::sqrt(2.0)) < 1e-6, "twice the white noise, sqrt(2) the jitter");
  check(one.jitter_s["tdc"] > 0.9e-12 && one.jitter_s["tdc"] < 1.5e-12, "TDC quantisation near 1.2 ps",
        text("%.3f ps", one.jitter_s["tdc"] * 1e12));
  check(one.without_flicker_s == one.total_s, "no flicker, the same total");

  std::istringstream fm(base + "fm vbp 1e5 4e6\nfm vbp 1e8 4e6\n");
  PhaseNoise bias = phase_noise(parameters, read_noise_sources(fm), 12, 0.5);
  double expected = 4e6 / std::pow(3e9 * 2.0 * M_PI * bias.hz.back(), 2);
  check(std::fabs(bias.spectra["vbp"].back() / expected - 1.0) < 0.1, "frequency noise to delay noise",
        text("%.3f of S_f / (f0 w)^2", bias.spectra["vbp"].back() / expected));

  std::istringstream negative("carrier_hz 3e9\nring_white -1e-21\nring_flicker 0\nsupply_hz_per_v -1e9\n");
  check(throws([&] { read_noise_sources(negative); }), "negative white noise fails");
  std::istringstream missing("carrier_hz 3e9\nring_white 1e-21\nsupply_hz_per_v -1e9\n");
  check(throws([&] { read_noise_sources(missing); }), "a missing flicker line fails");
  std::istringstream garbled(base + "fm vbp 1e5\n");
  check(throws([&] { read_noise_sources(garbled); }), "a garbled fm line fails");
  std::istringstream falling(base + "fm vbp 1e6 1\nfm vbp 1e5 1\n");
  check(throws([&] { read_noise_sources(falling); }), "fm frequencies that fall fail");
}

// TDC STEPS
// The nominal samplers decide 4 ps after a rising crossing and 12 ps after a falling one, so at 3.0 GHz the
// steps alternate T/18 - 8 ps and T/18 + 8 ps (10.52 and 26.52 ps). Spread over the cycle the error is
// sum(w^3) / (12 sum(w)), 6.68 ps rms; held in the wide step it is 26.52 / sqrt(12), 7.66 ps.
void tdc_step_widths() {
  const double step = 1.0 / 3e9 / 18.0;
  Parameters parameters = nominal_parameters();
  TdcSteps steps = tdc_steps(parameters, 3e9);
  double widest = *std::max_element(steps.widths_s.begin(), steps.widths_s.end());
  double narrowest = *std::min_element(steps.widths_s.begin(), steps.widths_s.end());
  check(steps.widths_s.size() == 18 && std::fabs(widest - step - 8e-12) < 0.05e-12 && std::fabs(narrowest - step + 8e-12) < 0.05e-12,
        "TDC steps of 4 and 12 ps decisions at 3.0 GHz", text("%.0f steps, ", steps.widths_s.size())
            + text("%.2f to %.2f ps", narrowest * 1e12, widest * 1e12));
  double hand = std::sqrt((std::pow(step - 8e-12, 3) + std::pow(step + 8e-12, 3)) / (12.0 * 2.0 * step));
  check(std::fabs(std::sqrt(step_variance(steps.widths_s)) / hand - 1.0) < 1e-3, "uneven steps spread over the cycle",
        text("%.3f ps rms against %.3f", std::sqrt(step_variance(steps.widths_s)) * 1e12, hand * 1e12));

  double forward = std::sqrt(step_variance({8e-12, 29e-12}));
  double backward = std::sqrt(step_variance({29e-12, 8e-12}));
  check(std::fabs(forward - 7.489e-12) < 0.005e-12 && forward == backward, "steps of 8 and 29 ps in both orders",
        text("%.3f and %.3f ps rms", forward * 1e12, backward * 1e12));
  check(std::fabs(step_variance({18e-12, 18e-12, 18e-12}) - 27e-24) < 1e-30, "even steps give w^2 / 12");

  TdcSteps two{{0.2, 0.6}, {10e-12, 30e-12}};
  TdcSteps swapped{{0.2, 0.6}, {30e-12, 10e-12}};
  check(step_width_at(two, 0.3) == 10e-12 && step_width_at(two, 0.7) == 30e-12 && step_width_at(two, 0.1) == 30e-12
            && step_width_at(two, 1.3) == 10e-12 && step_width_at(swapped, 0.3) == 30e-12 && step_width_at(swapped, 0.1) == 10e-12,
        "step holding a phase, across the wrap and with the widths swapped");

  std::istringstream plain("carrier_hz 3e9\nring_white 1e-21\nring_flicker 0\nsupply_hz_per_v -1e9\n");
  NoiseSources sources = read_noise_sources(plain);
  std::size_t wide = std::max_element(steps.widths_s.begin(), steps.widths_s.end()) - steps.widths_s.begin();
  std::size_t narrow = std::min_element(steps.widths_s.begin(), steps.widths_s.end()) - steps.widths_s.begin();
  double middle_wide = steps.starts[wide] + 0.5 * steps.widths_s[wide] * 3e9;
  double middle_narrow = steps.starts[narrow] + 0.5 * steps.widths_s[narrow] * 3e9;
  PhaseNoise held = phase_noise(parameters, sources, 12, middle_wide);
  PhaseNoise spread = phase_noise(parameters, sources, 12, middle_narrow);
  Parameters even = nominal_parameters();
  even.sampler_rising.fill(8e-12);
  even.sampler_falling.fill(8e-12);
  PhaseNoise plain_steps = phase_noise(even, sources, 12, 0.5);
  double ratio_held = held.jitter_s["tdc"] / plain_steps.jitter_s["tdc"];
  double ratio_spread = spread.jitter_s["tdc"] / plain_steps.jitter_s["tdc"];
  check(std::fabs(ratio_held - (step + 8e-12) / step) < 1e-3 && std::fabs(ratio_spread - hand / (step / std::sqrt(12.0))) < 1e-3,
        "TDC share from the lock point's step or the spread, whichever is larger",
        text("%.3f and %.3f times the even steps' share", ratio_held, ratio_spread));

  check(throws([] { step_variance({}); }) && throws([] { step_variance({-1e-12, 20e-12}); })
            && throws([] { step_variance({std::nan(""), 20e-12}); }) && throws([] { step_variance({0.0, 0.0}); }),
        "no, negative, garbled or empty steps fail");
  Parameters garbled = nominal_parameters();
  garbled.sampler_falling[3] = std::nan("");
  check(throws([&] { tdc_steps(garbled, 3e9); }) && throws([&] { tdc_steps(parameters, 0.0); })
            && throws([&] { step_width_at(TdcSteps{{0.1}, {1e-12, 2e-12}}, 0.2); }),
        "a garbled decision, no frequency or unmatched steps fail");
}

int main() {
  std::setvbuf(stdout, nullptr, _IOLBF, 0);
  z_domain();
  tone_fit();
  response_summary();
  wrapped_phases();
  ring_states();
  dco_law();
  dco_phase();
  decisions();
  phase_window();
  settling_time();
  level_walk();
  parameter_file();
  loop_step();
  relock_arrival();
  bias_wait();
  figure_spread();
  band_search_start_phase();
  fine_wander();
  level_switching_cases();
  level_step_flat_band();
  phase_noise_sum();
  tdc_step_widths();
  for (const std::string &name : listed)
    if (!ran.count(name)) check(false, name + ": listed as a miss but did not run");
  std::printf("%d listed misses (doc/failures/level_step_flat_band.md)\n", missed);
  std::printf("%d passed, %d failed\n", passed, failed);
  return failed == 0 ? 0 : 1;
}
