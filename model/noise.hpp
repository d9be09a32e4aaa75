#pragma once

#include <istream>
#include <map>
#include <string>
#include <vector>

#include "parameters.hpp"

namespace caiven {

// Noise of the ring and its bias as the model bench measures it. The ring terms are one-sided spectra
// of the excess delay rate, summed over the nodes: white (1/Hz) and flicker (S = ring_flicker / f).
// Each fm group is the one-sided frequency noise (Hz^2/Hz) of the ring from one block, at rising
// frequencies.
struct NoiseSources {
  double carrier_hz = 0.0;
  double ring_white = 0.0;
  double ring_flicker = 0.0;
  double supply_hz_per_v = 0.0;
  std::map<std::string, std::vector<std::pair<double, double>>> fm;
};

NoiseSources read_noise_sources(std::istream &stream);
NoiseSources read_noise_sources_file(const std::string &path);

// One-sided excess delay spectra (s^2/Hz) at the output of the locked loop, by source, and their rms
// over the band.
struct PhaseNoise {
  std::vector<double> hz;
  std::map<std::string, std::vector<double>> spectra;
  std::map<std::string, double> jitter_s;
  double total_s = 0.0;
  double without_flicker_s = 0.0;
  double unit_hz = 0.0;        // proportional unit at the settled range
  double integral_lsb_hz = 0.0;
  double tdc_rms_s = 0.0;      // quantisation error of one sample, the larger of the two below
  double tdc_uniform_s = 0.0;  // phase spread evenly over the cycle
  double tdc_lock_step_s = 0.0;  // width of the step that holds the lock point
  double tdc_widest_step_s = 0.0;
  double tdc_narrowest_step_s = 0.0;
};

constexpr double kJitterLowHz = 100e3;
constexpr double kJitterHighHz = 100e6;

// lock_phase is the n0 phase at the fref_s rise in lock, cycles.
PhaseNoise phase_noise(const Parameters &parameters, const NoiseSources &sources, int fcw, double lock_phase,
                       int points = 2000);

// TDC steps at ring frequency hz. Sampler i flips where the n0 phase at the fref_s rise is its crossing less
// hz times its decision instant for that crossing, so the 18 flips bound 18 steps of unequal width.
struct TdcSteps {
  std::vector<double> starts;     // n0 phase at the fref_s rise where each step begins, cycles, rising in [0, 1)
  std::vector<double> widths_s;
};
TdcSteps tdc_steps(const Parameters &parameters, double hz);

// Width of the step holding n0 phase `phase` (cycles) at the fref_s rise.
double step_width_at(const TdcSteps &steps, double phase);

// Variance of the quantisation error for a phase spread evenly over the cycle, sum(w^3) / (12 sum(w)).
double step_variance(const std::vector<double> &widths_s);

// Spectrum of a sequence of independent errors, uniform over one LSB of size lsb_s, taken once a
// reference cycle: one-sided, s^2/Hz.
double quantisation_density(double lsb_s, double reference_hz);

}  // namespace caiven
