#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <memory>
#include <random>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "Vcaiven_core.h"
#include "Vcaiven_core___024root.h"
#include "verilated.h"

#include "ring_states.hpp"

namespace {

constexpr double reference_hz = 250e6;
constexpr double integral_nominal_hz = 2.0e6;
constexpr double unit_nominal_hz = 1.0e6;

// A cold start spends the bias wait before band search, so its first lock is allowed that much longer.
constexpr long bias_wait = Vcaiven_core___024root::caiven_core__DOT__BIAS_WAIT_CYCLES;
constexpr long start_limit = bias_wait + 20000;
constexpr int waiting_state = 1;      // BIAS_WAIT in the sequencer's state order
constexpr int count_state = 3;
constexpr int close_state = 5;
constexpr int lock_state = 6;
constexpr int align_count_state = 8;
constexpr int fail_state = 12;
constexpr long wait_limit = Vcaiven_core___024root::caiven_core__DOT__WAIT_LIMIT;
constexpr long retry_limit = Vcaiven_core___024root::caiven_core__DOT__RETRY_LIMIT;

#ifndef EDGE_ROTATE
#define EDGE_ROTATE 0
#endif
constexpr int rotate = EDGE_ROTATE;

int passed = 0;
int failed = 0;

void report(bool good, const std::string &name, const std::string &detail) {
  std::printf("%s %s (rotate %d): %s\n", good ? "PASS" : "FAIL", name.c_str(), rotate,
              detail.c_str());
  ++(good ? passed : failed);
}

std::string format(const char *pattern, double x = 0, double y = 0, double z = 0, double w = 0) {
  char text[256];
  std::snprintf(text, sizeof text, pattern, x, y, z, w);
  return text;
}

// BAND TABLE
// Cap word and typical frequency of each band, read from the generated table.
struct Band {
  int cap;
  double hz;
};

std::vector<Band> read_bands(const std::string &path) {
  std::ifstream file(path);
  std::stringstream text;
  text << file.rdbuf();
  std::regex row(R"(5'd(\d+): cap = 8'd(\d+);\s*//\s*([0-9.]+) GHz)");
  std::vector<Band> bands(32, {-1, 0.0});
  std::string all = text.str();
  for (std::sregex_iterator it(all.begin(), all.end(), row), end; it != end; ++it)
    bands[std::stoi((*it)[1])] = {std::stoi((*it)[2]), std::stod((*it)[3]) * 1e9};
  return bands;
}

std::vector<Band> bands;

// BEHAVIOURAL DCO, SAMPLER, COUNTER AND ALIGNMENT FLOP
// f = scale * f_band * (1 + k (I - 64)) * (1 - u * capacitors * loads), with 1, 3 or 9
// capacitors behind each load by the range code. The sampled phase carries a little jitter so
// that the loop does not park inside one TDC step.
// The nominal k follows the ring's fine range over I = 0 to 127 at tt, as the DCO ring note gives
// it: 10.5% in band 0, about 16% near 3 GHz and 22% in band 31. Between these it is taken as
// linear in log f at the band table's frequencies.
struct Dco {
  double scale = 1.0;
  double fine_slowest = 0.105;  // fine range of band 0, relative
  double fine_middle = 0.16;    // fine range at 3 GHz
  double fine_fastest = 0.22;   // fine range of band 31
  double unit = 1.1e-4;         // relative change per unit capacitor
  double delay_s = 30e-12;      // clk_out behind the ring edge
  double offset = 0.0;          // relative frequency offset
  double skew_steps = 0.0;      // sampler and counter ahead of clk_out, TDC steps
  double count_lead_steps = 0.0;  // count step ahead of the rotated e wrap, TDC steps
  int flat_band = -1;           // band with no fine range
  double upper = 1.0;           // slope above mid code, relative to k
  double lower = 1.0;           // slope below it

  double k_integral(int band) const;
  double tuning(int band, int integral) const {
    double offset = integral - 64;
    return 1.0 + k_integral(band) * offset * (offset > 0 ? upper : lower);
  }

  void fixed_lsb(double k) { fine_slowest = fine_middle = fine_fastest = 127.0 * k; }
};

double Dco::k_integral(int band) const {
  if (band == flat_band) return 0.0;
  double middle_hz = 3.0e9;
  double position = std::log(bands[band].hz / middle_hz);
  double fine = position < 0
                    ? fine_middle + (fine_middle - fine_slowest) * position / std::log(middle_hz / bands[0].hz)
                    : fine_middle + (fine_fastest - fine_middle) * position / std::log(bands[31].hz / middle_hz);
  return fine / 127.0;
}

struct Pll {
  std::unique_ptr<VerilatedContext> context;
  std::unique_ptr<Vcaiven_core> core;
  std::vector<unsigned> words = ring_states();
  Dco dco;
  double phase = 0.37;          // DCO cycles
  double frequency_hz = 0.0;
  double step = 0.0;            // reference phase step, DCO cycles of the moment
  double jitter = 0.15 / 18.0;  // rms, DCO cycles
  double sampled = 0.0;
  std::mt19937 random{3};
  std::normal_distribution<double> normal{0.0, 1.0};
  std::map<int, int> cap_to_band;
  long cycle = 0;
  long waited = 0;              // cycles begun in the bias wait
  int count_error = 0;          // added to the next count only
  bool invalid_word = false;    // next word forced to 000000000
  bool stuck = false;           // every word 000000000 while set
  double wobble = 0.0;          // reference phase toggled by this every 10 cycles, DCO cycles
  std::vector<int> taken;       // levels read by the core

  explicit Pll(const Dco &model) : dco(model) {
    context = std::make_unique<VerilatedContext>();
    core = std::make_unique<Vcaiven_core>(context.get());
    for (int band = 0; band < 32; ++band) cap_to_band[bands[band].cap] = band;
    core->override_enable = 0;
    core->clk_ref = 0;
    core->rst_n = 0;
    core->eval();
    for (int k = 0; k < 2; ++k) tick();
    core->rst_n = 1;
    core->eval();
    for (int k = 0; k < 2; ++k) tick();
  }

  int locked_band() const { return core->rootp->caiven_core__DOT__band_code; }

  int band() const {
    auto found = cap_to_band.find(core->cap);
    return found == cap_to_band.end() ? -1 : found->second;
  }

  double code_frequency() const {
    if (!core->ring_en || band() < 0) return 0.0;
    int loads = __builtin_popcount(core->prop & 0x7fff);
    int capacitors = core->range == 0 ? 1 : core->range == 1 ? 3 : 9;
    return dco.scale * bands[band()].hz * (1.0 + dco.offset)
           * dco.tuning(band(), core->wint) * (1.0 - dco.unit * capacitors * loads);
  }

  // One reference cycle: sample at the rising edge, then the codes change.
  // The logic reads no word during the bias wait, and the ring skips all but its last 256 cycles, so
  // the cases after it see the same ring phase and jitter as with a wait of 256 cycles.
  void tick() {
    bool skipped = state() == waiting_state && waited++ < bias_wait - 256;
    if (!skipped) {
      phase += frequency_hz / reference_hz;
      double toggled = (cycle / 10) % 2 ? wobble : 0.0;
      sampled = phase - step - toggled + jitter * normal(random);
      double seen = sampled + dco.skew_steps / 18.0;
      double shift = ((18 - rotate) % 18 + dco.count_lead_steps) / 18.0;
      long whole = static_cast<long>(std::floor(seen + shift)) + count_error;
      int slot = static_cast<int>(std::floor(18.0 * (seen - std::floor(seen))));
      double edge = sampled - dco.delay_s * frequency_hz;
      core->count = static_cast<unsigned>(whole & 31);
      core->state = (invalid_word || stuck) ? 0u : words[17 - slot];
      core->align = (edge - std::floor(edge)) < 0.5;
      count_error = 0;
      invalid_word = false;
    }
    core->clk_ref = 1;
    core->eval();
    frequency_hz = code_frequency();
    if (core->rootp->caiven_core__DOT__take) taken.push_back(core->level);
    core->clk_ref = 0;
    core->eval();
    ++cycle;
  }

  void run(long cycles) {
    for (long k = 0; k < cycles; ++k) tick();
  }

  // Runs until locked is raised, cal_fail is raised or the limit passes.
  bool run_to_lock(long limit) {
    for (long k = 0; k < limit; ++k) {
      tick();
      if (core->locked) return true;
      if (core->cal_fail) return false;
    }
    return false;
  }

  double phase_error_steps() const {
    return static_cast<int16_t>(core->phase_error << 2) / 4 / 16.0;
  }

  // Signed distance of the clk_out rising edge from the reference edge, seconds.
  double edge_error_s() const {
    double edge = sampled + jitter * 0.0 - dco.delay_s * frequency_hz;
    double fraction = edge - std::round(edge);
    return -fraction / frequency_hz;
  }

  double frequency_error() const { return frequency_hz / (fcw() * reference_hz) - 1.0; }

  int fcw() const { return core->rootp->caiven_core__DOT__fcw_code; }
  int state() const { return core->rootp->caiven_core__DOT__control__DOT__state; }
  bool compared() const { return core->rootp->caiven_core__DOT__filter_run; }

  void configure(int level, int fcw_word) {
    core->config_write = 1;
    core->config_level = level;
    core->config_fcw = fcw_word;
    tick();
    core->config_write = 0;
  }

  // Full handshake with the level bus set before the request.
  bool request(int level, long limit = 20000) {
    core->level = level;
    core->level_request = 1;
    long k = 0;
    for (; k < limit && !core->level_ack; ++k) tick();
    core->level_request = 0;
    for (; k < limit && core->level_ack; ++k) tick();
    return k < limit;
  }
};

// Expected gains from the model: the counts of the sequencer, taken on the model itself.
struct Expected {
  int band;
  double gain_integral;
  int range;
  double gain_proportional;
};

Expected expect(const Dco &dco, int fcw) {
  Expected result{0, 0, 0, 0};
  double target = fcw * reference_hz;
  double best = 1e30;
  auto frequency = [&](int band, int integral, int loads, int capacitors) {
    return dco.scale * bands[band].hz * (1.0 + dco.offset) * dco.tuning(band, integral)
           * (1.0 - dco.unit * capacitors * loads);
  };
  for (int band = 0; band < 32; ++band) {
    double error = std::fabs(frequency(band, 64, 7, 1) - target);
    if (error < best) best = error, result.band = band;
  }
  double k = (frequency(result.band, 80, 7, 1) - frequency(result.band, 48, 7, 1)) / 32.0;
  result.gain_integral = integral_nominal_hz / k;
  double unit = (frequency(result.band, 64, 0, 1) - frequency(result.band, 64, 14, 1)) / 14.0;
  result.range = unit >= unit_nominal_hz / std::sqrt(3.0) ? 0
                 : unit >= unit_nominal_hz / (3.0 * std::sqrt(3.0)) ? 1 : 2;
  int capacitors = result.range == 0 ? 1 : result.range == 1 ? 3 : 9;
  unit = (frequency(result.band, 64, 0, capacitors) - frequency(result.band, 64, 14, capacitors)) / 14.0;
  result.gain_proportional = unit_nominal_hz / unit;
  return result;
}

// COLD START
// Band search, both gain normalisations, lock and phase alignment of level 0.
void cold_start_case(const std::string &name, const Dco &dco, int fcw) {
  Pll pll(dco);
  if (fcw != 6) pll.configure(0, fcw);
  bool locked = pll.run_to_lock(start_limit);
  long lock_cycle = pll.cycle;
  pll.run(256);
  Expected want = expect(dco, fcw);
  int band = pll.core->rootp->caiven_core__DOT__band_code;
  double gain_integral = pll.core->rootp->caiven_core__DOT__gain_integral / 64.0;
  double gain_proportional = pll.core->rootp->caiven_core__DOT__gain_proportional / 64.0;
  int range = pll.core->rootp->caiven_core__DOT__range_code;
  int thermometer = pll.core->range;
  int expected_thermometer = want.range == 0 ? 0 : want.range == 1 ? 1 : 3;
  double edge_ps = 0.0;
  double worst_p = 0.0;
  for (int k = 0; k < 64; ++k) {
    pll.tick();
    edge_ps += pll.edge_error_s() * 1e12 / 64;
    worst_p = std::max(worst_p, std::fabs(pll.phase_error_steps()));
  }
  double step_ps = 1e12 / (18.0 * fcw * reference_hz);
  bool good = locked && !pll.core->cal_fail && band == want.band
              && std::fabs(gain_integral / want.gain_integral - 1) < 0.03
              && range == want.range && thermometer == expected_thermometer
              && std::fabs(gain_proportional / want.gain_proportional - 1) < 0.04
              && std::fabs(pll.frequency_error()) < 1e-3 && worst_p <= 2.0
              && std::fabs(edge_ps) <= step_ps && pll.core->locked;
  report(good, "cold start " + name,
         format("locked at cycle %.0f, band %.0f (want %.0f), ", lock_cycle, band, want.band)
             + format("g_I %.3f (want %.3f), g_P %.3f (want %.3f), ", gain_integral,
                      want.gain_integral, gain_proportional, want.gain_proportional)
             + format("range %.0f (want %.0f), f error %.4f%%, ", range, want.range,
                      pll.frequency_error() * 100)
             + format("|P| %.2f steps, clk_out edge %.1f ps (step %.1f ps)", worst_p, edge_ps,
                      step_ps));
}

// FALLING EDGE AT THE FIRST WINDOW
// Alignment starts at offset 0. A buffer delay that puts the falling edge of clk_out on fref_s there
// reads about half ones in the first window, and the search must still end on the rising edge. The
// first run finds where clk_out sits in that window; the delay only reaches align, so the second run
// is the same loop with the falling edge moved onto the reference edge.
void falling_edge_case(const std::string &name, const Dco &dco, int fcw) {
  auto first_window = [&](Pll &pll, double &sine, double &cosine, int &ones) {
    bool seen = false;
    for (long k = 0; k < start_limit; ++k) {
      bool counting = pll.state() == align_count_state;
      if (seen && !counting) return true;
      pll.tick();
      if (!counting) continue;
      seen = true;
      double edge = pll.sampled - pll.dco.delay_s * pll.frequency_hz;
      sine += std::sin(2 * M_PI * edge);
      cosine += std::cos(2 * M_PI * edge);
      ones += pll.core->align;
    }
    return false;
  };

  // Two Verilated models alive at once deadlock on destruction, so the probe goes first.
  double sine = 0.0, cosine = 0.0;
  int ones = 0;
  bool reached;
  {
    Pll probe(dco);
    if (fcw != 6) probe.configure(0, fcw);
    reached = first_window(probe, sine, cosine, ones);
  }
  double at_zero = std::atan2(sine, cosine) / (2 * M_PI);

  Dco moved = dco;
  moved.delay_s += (at_zero - 0.5) / (fcw * reference_hz);
  Pll pll(moved);
  if (fcw != 6) pll.configure(0, fcw);
  sine = cosine = 0.0;
  ones = 0;
  reached = reached && first_window(pll, sine, cosine, ones);
  bool locked = pll.run_to_lock(start_limit);
  pll.run(256);
  double edge_ps = 0.0;
  for (int k = 0; k < 64; ++k) {
    pll.tick();
    edge_ps += pll.edge_error_s() * 1e12 / 64;
  }
  double step_ps = 1e12 / (18.0 * fcw * reference_hz);
  int offset = static_cast<int16_t>(pll.core->rootp->caiven_core__DOT__control__DOT__phase_offset << 5) >> 5;
  report(reached && locked && std::fabs(edge_ps) <= step_ps, "falling edge at the first window, " + name,
         format("%.0f ones of 63 at offset 0, ", ones) + format("stored offset %.0f, ", offset)
             + format("clk_out edge %.1f ps (step %.1f ps)", edge_ps, step_ps));
}

// BIAS WAIT
// From reset the ring is held with the bypass closed, then released with the bypass open, and band search
// starts exactly BIAS_WAIT_CYCLES later. The wait must cover three time constants of the vbp filter at
// ss (72 us). The held codes stay in place and no count starts before it ends.
void bias_wait_case() {
  Dco dco;
  Pll pll(dco);
  long held = 0;
  while (!pll.core->ring_en && held < 100) pll.tick(), ++held;
  long waited = 0;
  bool quiet = true;
  while (pll.state() == waiting_state && waited < 2 * bias_wait) {
    quiet = quiet && pll.core->ring_en && !pll.core->bias_bypass && pll.band() == 16 && pll.core->wint == 64
            && !pll.core->rootp->caiven_core__DOT__counter_start;
    pll.tick();
    ++waited;
  }
  bool searching = pll.state() != waiting_state && pll.core->ring_en && !pll.core->bias_bypass;
  bool long_enough = bias_wait / reference_hz >= 3.0 * 72e-6;
  report(waited == bias_wait && quiet && searching && long_enough, "bias wait before band search",
         format("%.0f cycles in the wait (BIAS_WAIT_CYCLES %.0f, %.1f us), ", waited, bias_wait, bias_wait / reference_hz * 1e6)
             + (quiet ? "ring running on the held codes with the bypass open" : "codes, ring or bypass moved")
             + format(", held %.0f cycles before", held));
}

// PRESET START
// An override start leaves the hold on the third clk_ref rise after the reset is released, with the
// bypass open, and seeds LATENCY + 1 rises later. It never passes through the bias wait.
void preset_case() {
  constexpr long latency = 2;
  VerilatedContext context;
  Vcaiven_core core(&context);
  core.override_enable = 1;
  core.override_band = 21;
  core.override_integral = 64 * 4096;
  core.override_gain_integral = 64;
  core.override_gain_proportional = 64;
  core.override_fcw = 12;
  core.state = ring_states()[0];
  core.clk_ref = 0;
  core.rst_n = 0;
  core.eval();
  for (int k = 0; k < 2; ++k) {
    core.clk_ref = 1;
    core.eval();
    core.clk_ref = 0;
    core.eval();
  }
  core.rst_n = 1;
  core.eval();
  long rises = 0;
  long released = -1;
  long seeded = -1;
  bool waited = false;
  bool bypass_open = true;
  while (rises < 20 && seeded < 0) {
    core.clk_ref = 1;
    core.eval();
    ++rises;
    if (core.ring_en && released < 0) released = rises;
    if (core.ring_en) bypass_open = bypass_open && !core.bias_bypass;
    if (core.rootp->caiven_core__DOT__seed) seeded = rises;
    waited = waited || core.rootp->caiven_core__DOT__control__DOT__state == waiting_state;
    core.clk_ref = 0;
    core.eval();
  }
  report(released == 3 && seeded == released + latency + 1 && !waited && bypass_open, "preset start timing",
         format("ring released on rise %.0f, seed on rise %.0f, ", released, seeded)
             + (waited ? "passed through the bias wait" : "no bias wait") + (bypass_open ? ", bypass open" : ", bypass closed"));
}

// MISCOUNT AT START
// The first band-search count of a cold start, with the count one high or one low on one of its
// first nine samples, must give the same total as the clean count. The counter is armed on the
// edge after counter_start and takes its first sample from the word captured in that cycle.
long first_count(long inject_tick, int error, long &start_tick) {
  Dco dco;
  Pll pll(dco);
  start_tick = -1;
  for (long k = 0; k < bias_wait + 2000; ++k) {
    if (pll.cycle == inject_tick) pll.count_error = error;
    pll.tick();
    if (start_tick < 0 && pll.core->rootp->caiven_core__DOT__counter_start) start_tick = pll.cycle;
    if (pll.core->rootp->caiven_core__DOT__counter_done) return pll.core->rootp->caiven_core__DOT__counter_total;
  }
  return -1;
}

void miscount_cases() {
  long start = -1;
  long clean = first_count(-1, 0, start);
  int good = 0;
  std::string bad;
  for (int sample = 0; sample < 9; ++sample)
    for (int error : {1, -1}) {
      long ignored;
      long total = first_count(start + sample, error, ignored);
      if (total == clean && clean > 0)
        ++good;
      else
        bad += format(" sample %.0f count %+.0f gave %.0f;", sample, error, total);
    }
  report(good == 18, "miscount on each of the first nine samples of a count",
         format("clean total %.0f steps, %.0f of 18 faulted counts equal", clean, good) + bad);
}

// CALIBRATION FAILURE
// No band reaches the target: cal_fail, ring held at band 0.
void fail_case(const std::string &name, const Dco &dco, int fcw) {
  Pll pll(dco);
  if (fcw != 6) pll.configure(0, fcw);
  bool locked = pll.run_to_lock(start_limit);
  pll.run(100);
  bool good = !locked && pll.core->cal_fail && !pll.core->ring_en && pll.core->bias_bypass
              && pll.core->cap == static_cast<unsigned>(bands[0].cap) && pll.core->wint == 64
              && !pll.core->locked;
  report(good, "band search out of reach, " + name,
         format("cal_fail %.0f, ring_en %.0f, cap %.0f (band 0 is %.0f)", pll.core->cal_fail,
                pll.core->ring_en, pll.core->cap, bands[0].cap));
}

// Ring whose integral range can not reach the nearest band, for any band table. The target is
// placed midway between the two bands around it, and 64 LSB span half of that gap.
Dco narrow_dco(int fcw) {
  Dco dco;
  dco.unit = 0.8e-4;
  double needed = fcw * reference_hz / (1.0 - 7.0 * dco.unit);
  int upper = 1;
  while (upper < 31 && bands[upper].hz < needed) ++upper;
  double ratio = std::sqrt(bands[upper].hz / bands[upper - 1].hz);
  dco.scale = needed / (bands[upper - 1].hz * ratio);
  dco.fixed_lsb((ratio - 1.0) / 128.0);
  return dco;
}

// LEVEL CHANGES
// Levels 0, 1 and 2 at FCW 12, 6 and 11 are calibrated, then changed between from stored codes,
// with the sampler skewed against clk_out by 0 to 15 steps so that some changes fall inside the
// count-slip window at the e wrap. On the first compared cycle after a change P must read within
// one whole TDC step (P is whole steps less the fraction of the level's offset), and 0.5 us after
// it the frequency must be within 0.1%, |P| within 2 steps and the clk_out edge within one step of
// the reference edge.
// The buffer delay is 10 ps here. A delay d fixed in time puts clk_out d * f_DCO * 18 steps behind
// the ring edge, so a change from FCW 6 to 12 has to move the ring by d * 1.5 GHz * 18 steps (0.27
// step at 10 ps) whatever the logic does.
struct ChangeResult {
  int from = 0;
  int to = 0;
  double first = 0.0;
  double frequency = 0.0;
  double worst = 0.0;
  double edge_ps = 0.0;
  double step_ps = 0.0;
  int near_wrap = 0;
  bool good = true;
};

void level_cases() {
  const int targets[] = {0, 1, 0, 2};
  ChangeResult results[4];
  bool ready_all = true;
  bool held_all = true;         // integral word kept through the gear after every load
  long held_changes = 0;
  for (int skew = 0; skew < 18; skew += 3) {
    Dco dco;
    dco.unit = 1.6e-4;
    dco.delay_s = 10e-12;
    dco.skew_steps = skew;
    Pll pll(dco);
    pll.configure(0, 12);
    pll.configure(1, 6);
    pll.configure(2, 11);
    bool ready = pll.run_to_lock(start_limit);
    ready = ready && pll.request(1) && pll.run_to_lock(20000);
    ready = ready && pll.request(2) && pll.run_to_lock(20000);
    pll.run(200);
    ready_all = ready_all && ready;
    if (!ready) continue;

    for (int index = 0; index < 4; ++index) {
      ChangeResult &result = results[index];
      pll.run(300);
      int from_fcw = pll.fcw();
      pll.core->level = targets[index];
      pll.core->level_request = 1;
      while (!pll.core->level_ack) pll.tick();
      long start = pll.cycle;
      while (pll.compared()) pll.tick();
      int edge = pll.core->rootp->caiven_core__DOT__detector__DOT__edge_steps;
      result.near_wrap += (edge <= 3 || edge >= 15);
      while (!pll.compared()) pll.tick();
      pll.core->level_request = 0;
      double first = pll.phase_error_steps();
      const unsigned loaded = pll.core->integral;
      const long gear_end = pll.cycle + 30;
      while (pll.cycle < start + 125) {
        pll.tick();
        if (pll.cycle <= gear_end) held_all = held_all && pll.core->integral == loaded;
      }
      ++held_changes;
      double frequency = pll.frequency_error();
      double worst = 0.0;
      double edge_after = 0.0;
      for (int k = 0; k < 16; ++k) {
        pll.tick();
        worst = std::max(worst, std::fabs(pll.phase_error_steps()));
        edge_after += pll.edge_error_s() * 1e12 / 16;
      }
      double step_ps = 1e12 / (18.0 * pll.fcw() * reference_hz);
      result.from = from_fcw;
      result.to = pll.fcw();
      if (std::fabs(first) > std::fabs(result.first)) result.first = first;
      if (std::fabs(frequency) > std::fabs(result.frequency)) result.frequency = frequency;
      result.worst = std::max(result.worst, worst);
      if (std::fabs(edge_after) > std::fabs(result.edge_ps)) result.edge_ps = edge_after;
      result.step_ps = step_ps;
      result.good = result.good && std::fabs(std::round(first)) <= 1.0 && std::fabs(frequency) < 1e-3
                    && worst <= 2.0 && std::fabs(edge_after) <= step_ps && pll.fcw() != from_fcw;
    }
  }
  report(ready_all, "three levels calibrated at six sampler skews", ready_all ? "ready" : "not ready");
  report(ready_all && held_all && held_changes == 24, "integral word held through the gear after a load",
         format("%.0f changes, ", held_changes) + (held_all ? "held for 30 cycles after the first compared one" : "moved"));
  for (const ChangeResult &result : results)
    report(result.good && ready_all, format("FCW %.0f to %.0f", result.from, result.to),
           format("worst over six skews (%.0f within three steps of the e wrap): first compared P %.2f steps, ",
                  result.near_wrap, result.first)
               + format("at 0.5 us f error %.4f%%, |P| %.2f steps, clk_out edge %.1f ps", result.frequency * 100,
                        result.worst, result.edge_ps));
}

// RING STEP AT A LEVEL CHANGE
// Levels 0 and 1 at FCW 6 and 12 are calibrated, and the ring steps by -8.5% at the request for
// level 0. Its stored codes can not reach the target, so the level must time out of LOCK_WAIT, run
// band search again and lock on another band. With the band that search then picks given no fine
// range, the gain count reads no change and the level must end in cal_fail with the ring held.
struct StepResult {
  bool ready = false;
  bool searched = false;
  bool locked = false;
  long cycles = 0;
  int stored_band = -1;
  int band = -1;
  int failed_step = -1;
};

StepResult ring_step(Dco dco, double step) {
  StepResult result;
  Pll pll(dco);
  pll.configure(1, 12);
  result.ready = pll.run_to_lock(start_limit) && pll.request(1) && pll.run_to_lock(20000);
  if (!result.ready) return result;
  pll.run(600);
  pll.request(0);
  pll.run(2);
  result.stored_band = pll.band();
  pll.dco.offset = step;
  long start = pll.cycle;
  while (pll.cycle < start + 40000 && !pll.core->cal_fail) {
    pll.tick();
    result.searched = result.searched || pll.state() == count_state;
    if (result.searched && pll.core->locked) break;
  }
  result.locked = pll.core->locked && !pll.core->cal_fail;
  result.cycles = pll.cycle - start;
  result.band = pll.locked_band();
  result.failed_step = pll.core->cal_fail ? pll.core->rootp->caiven_core__DOT__control__DOT__step : -1;
  if (result.locked) {
    pll.run(256);
    result.locked = pll.core->locked && std::fabs(pll.frequency_error()) < 1e-3;
  }
  return result;
}

// Band that band search reads nearest the target at mid code, with the ring stepped.
int stepped_band(const Dco &dco, double step, int fcw) {
  int nearest = 0;
  for (int band = 1; band < 32; ++band)
    if (std::fabs(dco.scale * bands[band].hz * (1.0 + step) - fcw * reference_hz)
        < std::fabs(dco.scale * bands[nearest].hz * (1.0 + step) - fcw * reference_hz))
      nearest = band;
  return nearest;
}

void ring_step_cases() {
  constexpr double step = -0.085;
  constexpr int integral_low_step = 3;  // INTEGRAL_LOW in the sequencer's step order
  Dco dco;
  StepResult tuned = ring_step(dco, step);
  report(tuned.ready && tuned.searched && tuned.locked && tuned.band != tuned.stored_band,
         "ring step of -8.5% at a level change",
         format("ready %.0f, band search %.0f, band %.0f to %.0f, ", tuned.ready, tuned.searched, tuned.stored_band, tuned.band)
             + format("locked within 0.1%% %.0f, %.0f cycles after the step", tuned.locked, tuned.cycles));

  Dco flat;
  flat.flat_band = stepped_band(flat, step, 6);
  StepResult held = ring_step(flat, step);
  report(held.ready && held.searched && !held.locked && held.failed_step == integral_low_step && held.cycles < 20000,
         "ring step of -8.5% onto a band with no fine range",
         format("band %.0f flat, band search %.0f, cal_fail after the gain count %.0f, ", flat.flat_band, held.searched,
                held.failed_step == integral_low_step)
             + format("%.0f cycles after the step", held.cycles));
}

// HANDSHAKE
// The level bits change one at a time around the request, within the synchroniser's two cycles,
// and a second request arrives while the first level is still being calibrated. Only the final
// words may be read, and the second request waits for its acknowledge until the change is done.
void handshake_cases() {
  Dco dco;
  Pll pll(dco);
  pll.configure(5, 12);
  bool ready = pll.run_to_lock(start_limit);
  pll.run(100);

  // 0 -> 5 with bit 0 and the request together, bit 2 one cycle later
  pll.taken.clear();
  pll.core->level = 1;
  pll.core->level_request = 1;
  pll.tick();
  pll.core->level = 5;
  long waited = 0;
  while (!pll.core->level_ack && waited < 50) pll.tick(), ++waited;
  bool skew_good = pll.taken.size() == 1 && pll.taken[0] == 5
                   && pll.core->rootp->caiven_core__DOT__current_level == 5;
  pll.core->level_request = 0;
  pll.tick();
  pll.tick();

  // second request during the calibration of level 5
  pll.core->level = 0;
  pll.core->level_request = 1;
  long acknowledged = -1;
  long locked_at = -1;
  for (long k = 0; k < 20000 && acknowledged < 0; ++k) {
    pll.tick();
    if (pll.core->locked && locked_at < 0) locked_at = k;
    if (pll.core->level_ack) acknowledged = k;
  }
  pll.core->level_request = 0;
  bool level5_valid = pll.core->rootp->caiven_core__DOT__levels__DOT__valid_bits & (1 << 5);
  bool back = pll.run_to_lock(4000);
  pll.run(50);
  bool request_good = ready && locked_at >= 0 && acknowledged > locked_at && level5_valid && back
                      && pll.fcw() == 6 && pll.taken.size() == 2 && pll.taken[1] == 0;
  report(skew_good, "skewed level bits",
         format("levels read: %.0f, first %.0f", pll.taken.size(), pll.taken.empty() ? -1 : pll.taken[0]));
  report(request_good, "request during a level change",
         format("level 5 locked %.0f cycles after the request, acknowledged at %.0f, FCW %.0f", locked_at,
                acknowledged, pll.fcw()));
}

// INVALID WORDS AND LOSS OF LOCK
void lock_cases() {
  Dco dco;
  Pll pll(dco);
  pll.configure(0, 12);
  bool ready = pll.run_to_lock(start_limit);
  pll.run(300);
  int run_state = pll.state();

  // one invalid word
  // Read as e = 0 it would move P by up to 17 steps, and through the count-slip correction by a
  // whole cycle.
  double worst_before = 0.0;
  for (int k = 0; k < 40; ++k) {
    pll.tick();
    worst_before = std::max(worst_before, std::fabs(pll.phase_error_steps()));
  }
  pll.invalid_word = true;
  double worst = 0.0;
  bool stayed = true;
  for (int k = 0; k < 40; ++k) {
    pll.tick();
    worst = std::max(worst, std::fabs(pll.phase_error_steps()));
    stayed = stayed && pll.core->locked && pll.state() == run_state;
  }
  report(ready && worst <= std::max(1.0, worst_before) && stayed, "one invalid word in a locked run",
         format("|P| up to %.2f steps after it, %.2f before, ", worst, worst_before)
             + (stayed ? "locked" : "lock lost"));

  // three invalid words
  for (int k = 0; k < 3; ++k) {
    pll.invalid_word = true;
    pll.tick();
  }
  bool lost = false;
  for (int k = 0; k < 4; ++k) {
    pll.tick();
    lost = lost || (!pll.core->locked && pll.state() != run_state);
  }
  bool relocked = pll.run_to_lock(20000);
  report(lost && relocked, "repeated invalid words lose lock and recalibrate",
         lost ? "lost, relocked" : "lock held");

  // reference phase step of 8 steps
  // Beyond 9 steps the count-slip correction can not tell a step from a slip of the other sign.
  pll.run(300);
  pll.step += 8.0 / 18.0;
  bool dropped = false;
  for (int k = 0; k < 20 && !dropped; ++k) {
    pll.tick();
    dropped = !pll.core->locked;
  }
  pll.tick();
  bool recalibrating = pll.state() != run_state;
  relocked = pll.run_to_lock(20000);
  report(dropped && recalibrating && relocked, "phase step of 8 steps loses lock and recalibrates",
         format("lost %.0f, recalibrated %.0f, relocked %.0f", dropped, recalibrating, relocked));

  // slow frequency drift, 10 kHz a cycle, until the integral word clamps
  pll.run(300);
  long clamped = -1;
  for (int k = 0; k < 30000 && clamped < 0; ++k) {
    pll.dco.offset -= 10e3 / 3e9;
    pll.tick();
    if (pll.core->clamp) clamped = k;
  }
  pll.run(8);
  recalibrating = pll.state() != run_state;
  relocked = pll.run_to_lock(20000);
  pll.run(64);
  report(clamped >= 0 && recalibrating && relocked && std::fabs(pll.frequency_error()) < 1e-3,
         "integral clamp loses lock and recalibrates",
         format("clamped at cycle %.0f, relocked with f error %.4f%%", clamped, pll.frequency_error() * 100));
}


// FINE PHASE TERM
// Inside the fine window the alignment flop's term goes to the integral path alone. Half a step at
// g_P = 1 is half a load, which the proportional sigma-delta would turn into a load switched every
// other cycle, so the dithered proportional code must be zero after every edge with the window open.
void fine_term_case() {
  Dco dco;
  Pll pll(dco);
  pll.configure(0, 12);
  bool ready = pll.run_to_lock(start_limit);
  pll.run(300);
  long fine_edges = 0;
  long moved = 0;
  for (int k = 0; k < 4000; ++k) {
    auto &root = *pll.core->rootp;
    int phase = static_cast<int16_t>(root.caiven_core__DOT__phase_now << 2) / 4;
    bool fine = root.caiven_core__DOT__running && root.caiven_core__DOT__lock_flag && phase <= 8 && phase > -8;
    pll.tick();
    if (!fine) continue;
    ++fine_edges;
    if (root.caiven_core__DOT__units != 0) ++moved;
  }
  report(ready && fine_edges >= 400 && moved == 0, "fine phase term never moves the proportional loads",
         format("%.0f edges with the fine window open in 4000, proportional code moved on %.0f", fine_edges, moved));
}

// WRITE-BACK AND DRIFT CARRY
// Levels 0 and 1 at FCW 12 and 6 are calibrated, then the ring slows by 0.5% over 12 us while level 0
// runs and stays locked. Leaving level 0 in lock stores its running integral word and carries its move
// into the ring drift. Level 1, not visited during the drift, must start from its own word moved by that
// drift through its FCW and g_I, and level 0 revisited from its stored running word, each with f within
// 0.1% and |P| within 2 steps 0.5 us after the request. A request for the running level changes nothing.
struct Switch {
  unsigned loaded = 0;     // integral word on the first compared cycle
  double frequency = 0.0;  // one cycle at 0.5 us
  double mean = 0.0;       // mean of the 16 cycles after it
  double worst = 0.0;      // |P| over those cycles, steps
};

Switch judged_switch(Pll &pll, int level) {
  Switch result;
  pll.core->level = level;
  pll.core->level_request = 1;
  while (!pll.core->level_ack && pll.cycle < 100000000) pll.tick();
  long start = pll.cycle;
  pll.core->level_request = 0;
  while (pll.compared()) pll.tick();
  while (!pll.compared()) pll.tick();
  result.loaded = pll.core->integral;
  while (pll.cycle < start + 125) pll.tick();
  result.frequency = pll.frequency_error();
  for (int k = 0; k < 16; ++k) {
    pll.tick();
    result.mean += pll.frequency_error() / 16;
    result.worst = std::max(result.worst, std::fabs(pll.phase_error_steps()));
  }
  return result;
}

void write_back_case() {
  Dco dco;
  Pll pll(dco);
  pll.configure(0, 12);
  pll.configure(1, 6);
  bool ready = pll.run_to_lock(start_limit);
  ready = ready && pll.request(1) && pll.run_to_lock(20000);
  ready = ready && pll.request(0) && pll.run_to_lock(20000);
  pll.run(300);
  auto &root = *pll.core->rootp;
  const unsigned calibrated = root.caiven_core__DOT__levels__DOT__integral_table[0];
  const unsigned other_stored = root.caiven_core__DOT__levels__DOT__integral_table[1];

  bool drifted_lock = true;
  for (int k = 0; k < 4000; ++k) {
    pll.dco.offset = -0.005 * std::min(1.0, k / 3000.0);
    pll.tick();
    drifted_lock = drifted_lock && pll.core->locked;
  }
  double running = 0.0;
  for (int k = 0; k < 64; ++k) {
    pll.tick();
    running += pll.core->integral / 4096.0 / 64;
  }

  // same level
  const unsigned before_same = pll.core->integral;
  ready = ready && pll.request(0);
  bool same_kept = pll.fcw() == 12 && pll.core->locked
                   && std::fabs(static_cast<double>(pll.core->integral) - before_same) < 4096.0;

  Switch other = judged_switch(pll, 1);
  ready = ready && pll.run_to_lock(20000);
  const unsigned stored = root.caiven_core__DOT__levels__DOT__integral_table[0];
  pll.run(1000);
  Switch back = judged_switch(pll, 0);

  double moved_lsb = (static_cast<double>(stored) - calibrated) / 4096.0;
  double other_lsb = (static_cast<double>(other.loaded) - other_stored) / 4096.0;
  bool back_good = ready && drifted_lock && same_kept && std::fabs((static_cast<double>(back.loaded) - stored) / 4096.0) < 0.25
                   && std::fabs(stored / 4096.0 - running) < 1.0 && moved_lsb > 2.0 && std::fabs(back.frequency) < 1e-3
                   && back.worst <= 2.0;
  report(back_good, "level revisited after a 0.5% drift starts from its running word",
         format("stored word moved %+.2f LSB from calibration (%.2f LSB off the running mean), ",
                moved_lsb, stored / 4096.0 - running)
             + format("loaded %+.3f LSB from it", (static_cast<double>(back.loaded) - stored) / 4096.0)
             + (same_kept ? ", same-level request kept the level" : ", same-level request changed it")
             + format(", at 0.5 us f error %.4f%% (%.4f%% over the next 16 cycles), |P| %.2f steps", back.frequency * 100,
                      back.mean * 100, back.worst));
  bool other_good = ready && other_lsb > 0.5 && std::fabs(other.frequency) < 1e-3 && other.worst <= 2.0;
  report(other_good, "level at FCW 6 not visited during the drift starts from its word moved by it",
         format("loaded %+.2f LSB from its stored word, at 0.5 us f error %.4f%% (%.4f%% over the next 16 cycles), ", other_lsb,
                other.frequency * 100, other.mean * 100)
             + format("|P| %.2f steps", other.worst));
}

// BENT TUNING CURVE
// The slope above mid code is 0.6 k and below it 1.4 k, about as the tuning points of the model bench
// bend. Level 0 at FCW 12 locks below mid code and level 1 at FCW 7 above it. After a 0.5% drift at
// level 0, level 1 must load a word within 0.5 LSB of the one it then settles on, with the mean f of
// the 16 cycles after 0.5 us within 0.1% and |P| within 2 steps. The secant of the gain counts would
// carry about 3 LSB too little.
void bent_carry_case() {
  Dco dco;
  dco.upper = 0.6;
  dco.lower = 1.4;
  Pll pll(dco);
  pll.configure(0, 12);
  pll.configure(1, 7);
  bool ready = pll.run_to_lock(start_limit);
  ready = ready && pll.request(1) && pll.run_to_lock(20000);
  pll.run(300);
  const int level_one_code = pll.core->wint;
  ready = ready && pll.request(0) && pll.run_to_lock(20000);
  pll.run(300);
  const int level_zero_code = pll.core->wint;
  auto &root = *pll.core->rootp;
  const unsigned other_stored = root.caiven_core__DOT__levels__DOT__integral_table[1];

  bool drifted_lock = true;
  for (int k = 0; k < 4000; ++k) {
    pll.dco.offset = -0.005 * std::min(1.0, k / 3000.0);
    pll.tick();
    drifted_lock = drifted_lock && pll.core->locked;
  }

  Switch other = judged_switch(pll, 1);
  ready = ready && pll.run_to_lock(20000);
  pll.run(1000);
  double settled = 0.0;
  for (int k = 0; k < 256; ++k) {
    pll.tick();
    settled += pll.core->integral / 4096.0 / 256;
  }
  double loaded_lsb = (static_cast<double>(other.loaded) - other_stored) / 4096.0;
  double needed_lsb = settled - other_stored / 4096.0;
  bool good = ready && drifted_lock && level_zero_code < 64 && level_one_code > 64
              && std::fabs(loaded_lsb - needed_lsb) < 0.5 && std::fabs(other.mean) < 1e-3 && other.worst <= 2.0;
  report(good, "level above mid code after a drift at a level below it takes its own slope",
         format("codes %.0f and %.0f, loaded %+.2f LSB from its stored word where it settles %+.2f LSB from it, ",
                level_zero_code, level_one_code, loaded_lsb, needed_lsb)
             + format("at 0.5 us f error %.4f%% (%.4f%% over the next 16 cycles), |P| %.2f steps", other.frequency * 100,
                      other.mean * 100, other.worst));
}

// A band whose lock code would lie near the end of the codes gives way to the neighbour across the
// target. With the bent curve and the ring 1% slow, the nearest band at mid code for FCW 7 would lock
// near code 106 and the next one up near code 46.
void headroom_case() {
  Dco dco;
  dco.upper = 0.6;
  dco.lower = 1.4;
  dco.scale = 0.99;
  Pll pll(dco);
  pll.configure(0, 7);
  bool locked = pll.run_to_lock(start_limit);
  pll.run(1000);
  double frequency = 0.0;
  for (int k = 0; k < 64; ++k) {
    pll.tick();
    frequency += pll.frequency_error() / 64;
  }
  double target = 7 * reference_hz;
  int nearest = 0;
  for (int band = 0; band < 32; ++band)
    if (std::fabs(dco.scale * bands[band].hz - target) < std::fabs(dco.scale * bands[nearest].hz - target)) nearest = band;
  int band = pll.locked_band();
  int code = pll.core->wint;
  bool good = locked && !pll.core->cal_fail && band == nearest + 1 && code >= 24 && code <= 104
              && std::fabs(frequency) < 1e-3;
  report(good, "band with its lock code near the end of the codes gives way to its neighbour",
         format("band %.0f (nearest at mid code %.0f), code %.0f, mean f error over 64 cycles %.4f%%", band, nearest,
                code, frequency * 100));
}

// WATCHDOG
// A stuck sampler gives no valid word, so a count never starts and the seed never comes. A reference
// that wobbles by 5 steps every 10 cycles keeps |P| out of the lock window, so the level never locks.
// In each the sequencer must stop in FAIL with cal_fail within its bounds, and a level request made
// during it must be acknowledged from FAIL and then served once the fault has gone.
struct Watch {
  long failed_at = -1;       // cycle of cal_fail, counted from the fault
  long acknowledged_at = -1;
  bool locked = false;       // lock seen between the fault and FAIL
  int lock_waits = 0;        // entries into LOCK_WAIT after the fault
};

Watch watch_fault(Pll &pll, long limit, long request_after) {
  Watch result;
  int previous = pll.state();
  for (long k = 0; k < limit && result.acknowledged_at < 0; ++k) {
    if (k == request_after) pll.core->level_request = 1;
    pll.tick();
    if (pll.state() == lock_state && previous != lock_state) ++result.lock_waits;
    previous = pll.state();
    result.locked = result.locked || pll.core->locked;
    if (pll.core->cal_fail && result.failed_at < 0) result.failed_at = k;
    if (pll.core->level_ack) result.acknowledged_at = k;
  }
  return result;
}

// After the acknowledge the fault is cleared, and the requested level must calibrate and lock.
void check_served(Pll &pll, bool before, const std::string &name, int fcw) {
  pll.stuck = false;
  pll.wobble = 0.0;
  pll.core->level_request = 0;
  for (long k = 0; k < 10 && pll.core->level_ack; ++k) pll.tick();
  bool locked = pll.run_to_lock(start_limit);
  double error = 0.0;
  for (int k = 0; k < 64; ++k) {
    pll.tick();
    error += pll.frequency_error() / 64;
  }
  bool good = before && locked && pll.core->locked && pll.fcw() == fcw && std::fabs(error) < 1e-3;
  report(good, name, format("locked %.0f, FCW %.0f, mean f error over 64 cycles %.4f%%", locked, pll.fcw(), error * 100));
}

std::string watch_text(const Watch &watch) {
  return format("cal_fail %.0f cycles after the fault, request acknowledged at %.0f, ", watch.failed_at, watch.acknowledged_at)
         + (watch.locked ? "locked in between" : "never locked");
}

void watchdog_cases() {
  constexpr long slack = 16;

  // Stuck sampler from reset: band search waits in COUNT.
  {
    Dco dco;
    Pll pll(dco);
    pll.configure(0, 12);
    pll.configure(1, 6);
    pll.core->level = 1;
    pll.stuck = true;
    while (pll.state() != count_state && pll.cycle < start_limit) pll.tick();
    long count_start = pll.cycle;
    Watch watch = watch_fault(pll, 4 * wait_limit, wait_limit / 2);
    bool held = !pll.core->ring_en && pll.core->bias_bypass && pll.core->wint == 64;
    bool good = pll.state() != count_state && watch.failed_at >= 0 && watch.failed_at <= wait_limit + slack
                && watch.acknowledged_at > watch.failed_at && watch.acknowledged_at <= watch.failed_at + slack
                && held && !watch.locked;
    report(good, "constant invalid words in band search",
           format("COUNT entered at cycle %.0f, ", count_start) + watch_text(watch) + (held ? ", ring held" : ", ring running"));
    check_served(pll, good, "request during constant invalid words, served after", 6);
  }

  // Stuck sampler from the close of the loop on: no seed.
  {
    Dco dco;
    Pll pll(dco);
    pll.configure(0, 12);
    pll.configure(1, 6);
    pll.core->level = 1;
    while (pll.state() != close_state && pll.cycle < start_limit) pll.tick();
    pll.stuck = true;
    Watch watch = watch_fault(pll, 4 * wait_limit, wait_limit / 2);
    bool good = watch.failed_at >= 0 && watch.failed_at <= wait_limit + slack
                && watch.acknowledged_at > watch.failed_at && watch.acknowledged_at <= watch.failed_at + slack
                && !watch.locked && !pll.core->ring_en;
    report(good, "constant invalid words before the seed", watch_text(watch));
    check_served(pll, good, "request before the seed, served after", 6);
  }

  // Stuck sampler in a locked run: loss of lock, then band search waits in COUNT. The request comes
  // once the sequencer has left RUN, where it would have been taken at once.
  {
    Dco dco;
    Pll pll(dco);
    pll.configure(0, 12);
    pll.configure(1, 6);
    bool ready = pll.run_to_lock(start_limit);
    pll.run(300);
    int run_state = pll.state();
    pll.core->level = 1;
    pll.stuck = true;
    long lost = 0;
    while (pll.state() == run_state && lost < 100) pll.tick(), ++lost;
    Watch watch = watch_fault(pll, 4 * wait_limit, 0);
    bool good = ready && lost < 100 && watch.failed_at >= 0 && watch.failed_at <= wait_limit + slack
                && watch.acknowledged_at > watch.failed_at && watch.acknowledged_at <= watch.failed_at + slack
                && !pll.core->ring_en;
    report(good, "constant invalid words in a locked run",
           format("lock lost %.0f cycles after the first, ", lost) + watch_text(watch));
    check_served(pll, good, "request after loss of lock with a stuck sampler, served after", 6);
  }

  // A level that never locks: the first calibration and RETRY_LIMIT more, each ending in the lock
  // time-out, then FAIL. The request comes during the second wait for lock.
  {
    Dco dco;
    Pll pll(dco);
    pll.configure(0, 12);
    pll.configure(1, 6);
    pll.core->level = 1;
    pll.wobble = 5.0 / 18.0;
    while (pll.state() == 0 || pll.state() == waiting_state) pll.tick();
    int lock_waits = 0;
    int previous = pll.state();
    while (lock_waits < 2 && pll.cycle < start_limit + 40000) {
      pll.tick();
      if (pll.state() == lock_state && previous != lock_state) ++lock_waits;
      previous = pll.state();
    }
    long bound = (retry_limit + 1) * (20 * 300 + 2048);
    Watch watch = watch_fault(pll, bound, 0);
    watch.lock_waits += lock_waits;
    bool good = watch.failed_at >= 0 && watch.lock_waits == retry_limit + 1 && !watch.locked
                && watch.acknowledged_at > watch.failed_at && watch.acknowledged_at <= watch.failed_at + slack
                && !pll.core->ring_en;
    report(good, "a level that never locks",
           format("%.0f waits for lock (RETRY_LIMIT %.0f), ", watch.lock_waits, retry_limit) + watch_text(watch));
    check_served(pll, good, "request while a level never locks, served after", 6);
  }
}

}  // namespace

int main(int argc, char **argv) {
  Verilated::commandArgs(argc, argv);
  std::setvbuf(stdout, nullptr, _IOLBF, 0);
  bands = read_bands(argc > 1 ? argv[1] : "rtl/band_table.sv");
  for (const Band &band : bands)
    if (band.cap < 0) {
      std::printf("FAIL sequencer test: band table unreadable\n");
      return 1;
    }

  bias_wait_case();
  preset_case();

  Dco slow_unit;
  cold_start_case("FCW 6, x9", slow_unit, 6);
  Dco middle_unit;
  middle_unit.unit = 0.8e-4;
  middle_unit.fixed_lsb(8e-4);
  cold_start_case("FCW 12, x3", middle_unit, 12);
  Dco large_unit;
  large_unit.unit = 2.2e-4;
  large_unit.scale = 0.8;
  large_unit.delay_s = 45e-12;
  cold_start_case("FCW 12, x1, slow ring", large_unit, 12);

  // The count step seven steps from the e wrap, as a rotation chosen for another buffer delay or
  // FCW leaves it
  for (double lead : {7.0, -7.0}) {
    Dco moved = middle_unit;
    moved.count_lead_steps = lead;
    cold_start_case(format("FCW 12, x3, count step %+.0f steps from the e wrap", lead), moved, 12);
    moved = large_unit;
    moved.count_lead_steps = lead;
    cold_start_case(format("FCW 12, x1, slow ring, count step %+.0f steps from the e wrap", lead), moved, 12);
  }

  falling_edge_case("FCW 12", middle_unit, 12);
  falling_edge_case("FCW 6", slow_unit, 6);

  miscount_cases();

  Dco too_slow;
  too_slow.scale = 0.3;
  fail_case("ring too slow for FCW 12", too_slow, 12);
  Dco too_fast;
  too_fast.scale = 2.5;
  fail_case("ring too fast for FCW 6", too_fast, 6);
  fail_case("integral range narrower than the gap to the nearest band", narrow_dco(12), 12);

  level_cases();
  ring_step_cases();
  handshake_cases();
  lock_cases();
  fine_term_case();
  write_back_case();
  bent_carry_case();
  headroom_case();
  watchdog_cases();
  std::printf("sequencer_test: %d passed, %d failed\n", passed, failed);
  return failed == 0 ? 0 : 1;
}
