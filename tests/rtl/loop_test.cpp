#include <cmath>
#include <complex>
#include <cstdio>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "Vcaiven_core.h"
#include "verilated.h"

#include "ring_states.hpp"

namespace {

constexpr double reference_hz = 250e6;
constexpr double integral_lsb_hz = 2.0e6;   // K_nominal, so g = 1.0
constexpr double unit_hz = 1.0e6;           // proportional unit at range x1
constexpr double a = 0.072;
constexpr double r = a * a / 8.0;
constexpr int latency = 2;                  // fref_s edge to new codes

int passed = 0;
int failed = 0;

void report(bool good, const std::string &name, const std::string &detail) {
  if (good) {
    ++passed;
    std::printf("PASS %s (%s)\n", name.c_str(), detail.c_str());
  } else {
    ++failed;
    std::printf("FAIL %s: %s\n", name.c_str(), detail.c_str());
  }
}

std::string format(const char *pattern, double x, double y = 0.0, double z = 0.0) {
  char text[256];
  std::snprintf(text, sizeof text, pattern, x, y, z);
  return text;
}

// BEHAVIOURAL PLL
// The DCO phase is kept in cycles relative to FCW reference periods.
struct Pll {
  std::unique_ptr<VerilatedContext> context;
  std::unique_ptr<Vcaiven_core> core;
  std::vector<unsigned> words = ring_states();
  int fcw = 12;
  double offset_hz = 0.0;
  double deviation = 0.0;      // DCO phase less FCW per reference cycle
  double frequency_hz = 0.0;   // deviation from FCW * f_ref over this cycle
  double step = 0.0;           // reference phase step, DCO cycles
  double jitter = 0.0;         // sampling jitter, rms DCO cycles
  std::mt19937 random{1};
  std::normal_distribution<double> normal{0.0, 1.0};
  long cycle = 0;

  Pll(int fcw_word, double offset, double phase, double integral_preset, bool tracking = false,
      int reference_fraction = 0) {
    context = std::make_unique<VerilatedContext>();
    core = std::make_unique<Vcaiven_core>(context.get());
    fcw = fcw_word;
    offset_hz = offset;
    deviation = phase;
    core->override_enable = 1;
    core->override_band = 16;
    core->override_integral = static_cast<unsigned>(std::lround(integral_preset * 4096));
    core->override_gain_integral = 64;
    core->override_gain_proportional = 64;
    core->override_range = 0;
    core->override_fcw = fcw;
    core->override_phase_offset = 0;
    core->override_tracking = tracking;
    core->override_reference_fraction = reference_fraction;
    core->state = words[0];
    core->count = 0;
    core->clk_ref = 0;
    core->rst_n = 0;
    core->eval();
    for (int k = 0; k < 2; ++k) tick();
    core->rst_n = 1;
    core->eval();
  }

  double code_frequency() const {
    int loads = __builtin_popcount(core->prop & 0x7fff);
    return offset_hz + integral_lsb_hz * (core->wint - 64) + unit_hz * (7 - loads);
  }

  // One reference cycle: sample at the rising edge, then the codes change.
  void tick() {
    deviation += core->ring_en ? frequency_hz / reference_hz : 0.0;
    double sampled = fcw * static_cast<double>(cycle) + deviation - step + jitter * normal(random);
    double whole = std::floor(sampled);
    int slot = static_cast<int>(std::floor(18.0 * (sampled - whole)));
    core->count = static_cast<unsigned>(static_cast<long>(whole) & 31);
    core->state = words[17 - slot];
    core->clk_ref = 1;
    core->eval();
    frequency_hz = code_frequency();
    core->clk_ref = 0;
    core->eval();
    ++cycle;
  }

  double phase_error_steps() const {
    return static_cast<int16_t>(core->phase_error << 2) / 4 / 16.0;
  }
};

// Z-DOMAIN MODEL
// Loop gain (a + r / (1 - z^-1)) z^-(latency + 1) / (1 - z^-1) in steps.
std::complex<double> closed_loop(double hz) {
  std::complex<double> zinv = std::polar(1.0, -2.0 * M_PI * hz / reference_hz);
  std::complex<double> filter = a + r / (1.0 - zinv);
  std::complex<double> loop = filter * std::pow(zinv, latency + 1) / (1.0 - zinv);
  return loop / (1.0 + loop);
}

std::vector<double> model_step(int length) {
  std::vector<double> phase(length + latency + 2, 0.0);
  std::vector<double> control(length, 0.0);
  double integral = 0.0;
  for (int k = 0; k < length; ++k) {
    double error = 1.0 - phase[k];
    integral += r * error;
    control[k] = a * error + integral;
    phase[k + 1] = phase[k] + (k >= latency ? control[k - latency] : 0.0);
  }
  phase.resize(length);
  return phase;
}

// Bandwidth and peaking of a response given as H(f).
template <typename Response>
void bandwidth(Response response, double &corner_hz, double &peak_db) {
  corner_hz = 0.0;
  peak_db = -100.0;
  for (double hz = 10e3; hz <= 30e6; hz += 10e3) {
    double db = 20.0 * std::log10(std::abs(response(hz)));
    peak_db = std::max(peak_db, db);
    if (corner_hz == 0.0 && db < -3.0103) corner_hz = hz;
  }
}

// FREQUENCY OFFSET
// A constant DCO offset must end in the integral word, with no standing
// phase error left on the proportional path.
void offset_case(double offset_hz) {
  std::string name = format("integral removes %+.2f MHz offset", offset_hz / 1e6);
  Pll pll(12, offset_hz, 0.37, 64.0);
  for (int k = 0; k < 3000; ++k) pll.tick();
  double error_sum = 0.0;
  double integral_sum = 0.0;
  int window = 1024;
  bool stayed_locked = true;
  for (int k = 0; k < window; ++k) {
    pll.tick();
    error_sum += pll.phase_error_steps();
    integral_sum += pll.core->integral / 4096.0;
    stayed_locked = stayed_locked && pll.core->locked;
  }
  double mean_error = error_sum / window;
  double integral_shift = integral_sum / window - 64.0;
  double expected_shift = -offset_hz / integral_lsb_hz;
  bool good = std::fabs(mean_error) < 0.1 && std::fabs(integral_shift - expected_shift) < 0.02
              && stayed_locked;
  report(good, name,
         format("mean P %.3f steps, I moved %.4f LSB, expected %.4f", mean_error,
                integral_shift, expected_shift) + (stayed_locked ? ", locked" : ", lock lost"));
}

// SEED
// R_R is seeded on the fourth edge after the ring is released. The first
// error is within half a cycle and, with the codes still in flight, the
// next one repeats it.
void seed_case() {
  std::mt19937 random(7);
  std::uniform_real_distribution<double> uniform(0.0, 1.0);
  double worst = 0.0;
  double worst_change = 0.0;
  for (int run = 0; run < 64; ++run) {
    Pll pll(6 + run % 7, 0.0, uniform(random), 64.0);
    while (!pll.core->ring_en && pll.cycle < 10) pll.tick();
    for (int k = 0; k < latency + 2; ++k) pll.tick();
    double first = pll.phase_error_steps();
    pll.tick();
    worst = std::max(worst, std::fabs(first));
    worst_change = std::max(worst_change, std::fabs(pll.phase_error_steps() - first));
  }
  report(worst <= 9.0 && worst_change == 0.0, "seed within half a cycle",
         format("worst |P| %.2f steps, worst change on the next cycle %.2f", worst,
                worst_change));
}

// SETTLED START
// A start in the tracking gear is locked from the seed, and the R_R fraction moves the first P by
// exactly the fraction.
void tracking_case() {
  double worst_shift = 0.0;
  bool locked_from_seed = true;
  for (int fraction : {0, 5, 100, 287}) {
    Pll plain(12, 0.0, 0.42, 64.0);
    Pll settled(12, 0.0, 0.42, 64.0, true, fraction);
    for (int k = 0; k < 8; ++k) {
      plain.tick();
      settled.tick();
    }
    double shift = settled.phase_error_steps() - plain.phase_error_steps();
    double expected = fraction / 16.0;
    if (expected >= 9.0) expected -= 18.0;
    worst_shift = std::max(worst_shift, std::fabs(shift - expected));
    locked_from_seed = locked_from_seed && settled.core->locked && !plain.core->locked;
  }
  report(worst_shift < 1e-9 && locked_from_seed, "tracking start from a settled state",
         format("first P off the fraction by up to %.3f steps, ", worst_shift)
             + (locked_from_seed ? "locked from the seed" : "not locked from the seed"));
}

// STEP RESPONSE
// A reference phase step after lock against the z-domain step response.
// Without noise the loop parks anywhere inside one TDC step, so the sampling
// carries a little jitter and the response is averaged over random starts.
void step_case() {
  constexpr int runs = 256;
  constexpr int before = 400;
  constexpr int length = 1000;
  constexpr double step_steps = 6.0;
  constexpr double jitter_steps = 0.3;
  std::mt19937 random(11);
  std::uniform_real_distribution<double> uniform(0.0, 1.0);
  std::vector<double> average(length, 0.0);
  for (int run = 0; run < runs; ++run) {
    Pll pll(12, 0.0, uniform(random), 64.0);
    pll.random.seed(run + 1);
    pll.jitter = jitter_steps / 18.0;
    for (int k = 0; k < before - 32; ++k) pll.tick();
    double baseline = 0.0;
    for (int k = 0; k < 32; ++k) {
      pll.tick();
      baseline += pll.deviation;
    }
    baseline /= 32.0;
    pll.step = step_steps / 18.0;
    for (int k = 0; k < length; ++k) {
      pll.tick();
      average[k] += 18.0 * (pll.deviation - baseline) / step_steps / runs;
    }
  }

  std::vector<double> model = model_step(length);
  double worst = 0.0;
  for (int k = 0; k < length; ++k)
    worst = std::max(worst, std::fabs(average[k] - model[k]));
  report(worst < 0.03, "step response matches z-domain model",
         format("worst difference %.3f of the step", worst));

  double model_corner = 0.0;
  double model_peak = 0.0;
  bandwidth(closed_loop, model_corner, model_peak);
  report(std::fabs(model_corner - 4.0e6) <= 0.3e6 && model_peak > 0.6 && model_peak < 1.0,
         "z-domain bandwidth and peaking",
         format("%.2f MHz, %.2f dB", model_corner / 1e6, model_peak));

  auto measured = [&](double hz) {
    std::complex<double> sum = 0.0;
    double previous = 0.0;
    for (int k = 0; k < length; ++k) {
      sum += (average[k] - previous) * std::polar(1.0, -2.0 * M_PI * hz * k / reference_hz);
      previous = average[k];
    }
    return sum;
  };
  double corner = 0.0;
  double peak = 0.0;
  bandwidth(measured, corner, peak);
  report(std::fabs(corner - 4.0e6) <= 0.3e6 && peak > 0.5 && peak < 1.2, "RTL loop bandwidth",
         format("%.2f MHz, %.2f dB", corner / 1e6, peak));
}

}  // namespace

int main(int argc, char **argv) {
  Verilated::commandArgs(argc, argv);
  seed_case();
  tracking_case();
  offset_case(0.15e6);
  offset_case(-2.5e6);
  step_case();
  std::printf("loop_test: %d passed, %d failed\n", passed, failed);
  return failed == 0 ? 0 : 1;
}
