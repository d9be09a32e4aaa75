#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "analysis.hpp"
#include "dco.hpp"
#include "experiments.hpp"

namespace caiven {

namespace {

double interpolate_log(const std::vector<std::pair<double, double>> &points, double hz) {
  if (hz <= points.front().first) return points.front().second;
  if (hz >= points.back().first) return points.back().second;
  for (std::size_t k = 1; k < points.size(); ++k) {
    if (hz <= points[k].first) {
      double share = std::log(hz / points[k - 1].first) / std::log(points[k].first / points[k - 1].first);
      return std::exp(std::log(points[k - 1].second) + share * (std::log(points[k].second) - std::log(points[k - 1].second)));
    }
  }
  return points.back().second;
}

double code_frequency(const Parameters &parameters, int band, double code, int range, int loads) {
  Dco dco(parameters);
  RingCodes codes;
  codes.band = band;
  codes.range = range;
  codes.running = true;
  codes.loads = loads;
  double low = std::floor(code);
  codes.wint = static_cast<int>(low);
  double f_low = dco.frequency(codes);
  codes.wint = static_cast<int>(low) + 1;
  return f_low + (code - low) * (dco.frequency(codes) - f_low);
}

}  // namespace

NoiseSources read_noise_sources(std::istream &stream) {
  NoiseSources sources;
  std::string line;
  bool white = false, flicker = false, carrier = false, supply = false;
  while (std::getline(stream, line)) {
    std::istringstream words(line);
    std::string key;
    if (!(words >> key)) continue;
    if (key == "carrier_hz") {
      carrier = static_cast<bool>(words >> sources.carrier_hz);
    } else if (key == "ring_white") {
      white = static_cast<bool>(words >> sources.ring_white);
    } else if (key == "ring_flicker") {
      flicker = static_cast<bool>(words >> sources.ring_flicker);
    } else if (key == "supply_hz_per_v") {
      supply = static_cast<bool>(words >> sources.supply_hz_per_v);
    } else if (key == "fm") {
      std::string name;
      double hz = 0.0, density = 0.0;
      if (!(words >> name >> hz >> density) || !(hz > 0.0) || !(density > 0.0))
        throw std::runtime_error("noise sources: bad fm line: " + line);
      auto &points = sources.fm[name];
      if (!points.empty() && hz <= points.back().first)
        throw std::runtime_error("noise sources: fm " + name + " frequencies do not rise");
      points.emplace_back(hz, density);
    } else if (key.rfind("isf_", 0) == 0) {
      continue;
    } else {
      throw std::runtime_error("noise sources: unknown line: " + line);
    }
  }
  if (!white || !flicker || !carrier || !supply) throw std::runtime_error("noise sources: a ring, carrier or supply line is missing");
  if (!(sources.carrier_hz > 0.0) || !(sources.ring_white > 0.0) || sources.ring_flicker < 0.0)
    throw std::runtime_error("noise sources: the ring terms must be positive");
  return sources;
}

NoiseSources read_noise_sources_file(const std::string &path) {
  std::ifstream stream(path);
  if (!stream) throw std::runtime_error("can not read " + path);
  return read_noise_sources(stream);
}

double quantisation_density(double lsb_s, double reference_hz) {
  return lsb_s * lsb_s / 12.0 * 2.0 / reference_hz;
}

TdcSteps tdc_steps(const Parameters &parameters, double hz) {
  if (!(hz > 0.0) || !std::isfinite(hz)) throw std::invalid_argument("TDC steps need a ring frequency");
  std::vector<double> flips;
  for (int node = 0; node < kNodes; ++node) {
    double rising = parameters.crossing_rising[node] - hz * parameters.sampler_rising[node];
    double falling = parameters.crossing_falling[node] - hz * parameters.sampler_falling[node];
    if (!std::isfinite(rising) || !std::isfinite(falling)) throw std::invalid_argument("a sampler crossing or decision is not a number");
    flips.push_back(rising - std::floor(rising));
    flips.push_back(falling - std::floor(falling));
  }
  std::sort(flips.begin(), flips.end());
  TdcSteps steps;
  steps.starts = flips;
  for (std::size_t k = 0; k < flips.size(); ++k) {
    double next = k + 1 < flips.size() ? flips[k + 1] : flips.front() + 1.0;
    steps.widths_s.push_back((next - flips[k]) / hz);
  }
  return steps;
}

double step_width_at(const TdcSteps &steps, double phase) {
  if (steps.starts.size() < 2 || steps.starts.size() != steps.widths_s.size() || !std::isfinite(phase))
    throw std::invalid_argument("no TDC steps or no phase to look up");
  double x = phase - std::floor(phase);
  // Below the first start the phase is still in the last step, which wraps through zero.
  std::size_t held = steps.starts.size() - 1;
  for (std::size_t k = 0; k < steps.starts.size(); ++k)
    if (steps.starts[k] <= x) held = k;
  return steps.widths_s[held];
}

double step_variance(const std::vector<double> &widths_s) {
  if (widths_s.size() < 2) throw std::invalid_argument("a TDC has two steps or more");
  double cubes = 0.0, sum = 0.0;
  for (double width : widths_s) {
    if (!(width >= 0.0) || !std::isfinite(width)) throw std::invalid_argument("a TDC step width is negative or not a number");
    cubes += width * width * width;
    sum += width;
  }
  if (!(sum > 0.0)) throw std::invalid_argument("the TDC steps add up to nothing");
  return cubes / (12.0 * sum);
}

PhaseNoise phase_noise(const Parameters &parameters, const NoiseSources &sources, int fcw, double lock_phase, int points) {
  if (points < 10) throw std::invalid_argument("too few frequency points");
  const double reference = parameters.reference_hz;
  const double carrier = fcw * reference;
  const double a = kProportionalGain;
  const double r = a * a / 8.0;

  // Dither steps at the settled codes
  StartState start = settled_start(parameters, fcw);
  PhaseNoise result;
  result.unit_hz = code_frequency(parameters, start.band, start.integral, start.range, 7) -
                   code_frequency(parameters, start.band, start.integral, start.range, 8);
  result.integral_lsb_hz = (code_frequency(parameters, start.band, start.integral + 16.0, start.range, 7) -
                            code_frequency(parameters, start.band, start.integral - 16.0, start.range, 7)) / 32.0;
  if (!(result.unit_hz > 0.0) || !(result.integral_lsb_hz > 0.0))
    throw std::runtime_error("the settled codes give no proportional unit or integral LSB");

  // TDC quantisation
  // The steps come from the measured crossings and decision instants at the carrier. A phase spread
  // over the cycle sees sum(w^3) / (12 sum(w)); a phase held in one step by a dither smaller than it sees
  // that step's w^2 / 12. The ring's own noise and the fine window's slow cycle are a few ps, about a
  // step, so neither holds alone and the larger is taken.
  TdcSteps steps = tdc_steps(parameters, carrier);
  result.tdc_uniform_s = std::sqrt(step_variance(steps.widths_s));
  result.tdc_lock_step_s = step_width_at(steps, lock_phase);
  result.tdc_widest_step_s = *std::max_element(steps.widths_s.begin(), steps.widths_s.end());
  result.tdc_narrowest_step_s = *std::min_element(steps.widths_s.begin(), steps.widths_s.end());
  result.tdc_rms_s = std::max(result.tdc_uniform_s, result.tdc_lock_step_s / std::sqrt(12.0));
  const double tdc = 2.0 * result.tdc_rms_s * result.tdc_rms_s / reference;
  const double proportional = quantisation_density(result.unit_hz / (reference * carrier), reference);
  const double integral = quantisation_density(result.integral_lsb_hz / (reference * carrier), reference);

  std::vector<std::string> names = {"ring_white", "ring_flicker", "tdc", "proportional_dither", "integral_dither"};
  for (const auto &group : sources.fm) names.push_back(group.first);
  for (const auto &name : names) result.spectra[name] = {};

  for (int k = 0; k < points; ++k) {
    double hz = kJitterLowHz * std::pow(kJitterHighHz / kJitterLowHz, double(k) / (points - 1));
    std::complex<double> closed = closed_loop(hz, reference, a, r, kLatency);
    double low_pass = std::norm(closed);
    double high_pass = std::norm(1.0 - closed);
    double omega = 2.0 * M_PI * hz;
    result.hz.push_back(hz);
    result.spectra["ring_white"].push_back(sources.ring_white / (omega * omega) * high_pass);
    result.spectra["ring_flicker"].push_back(sources.ring_flicker / hz / (omega * omega) * high_pass);
    result.spectra["tdc"].push_back(tdc * low_pass);
    result.spectra["proportional_dither"].push_back(proportional * high_pass);
    result.spectra["integral_dither"].push_back(integral * high_pass);
    for (const auto &group : sources.fm)
      result.spectra[group.first].push_back(interpolate_log(group.second, hz) / (carrier * carrier * omega * omega) * high_pass);
  }

  // Trapezoids in f
  double total = 0.0;
  for (const auto &name : names) {
    const auto &spectrum = result.spectra[name];
    double sum = 0.0;
    for (int k = 1; k < points; ++k) sum += 0.5 * (spectrum[k] + spectrum[k - 1]) * (result.hz[k] - result.hz[k - 1]);
    result.jitter_s[name] = std::sqrt(sum);
    total += sum;
  }
  result.total_s = std::sqrt(total);
  result.without_flicker_s = std::sqrt(total - std::pow(result.jitter_s["ring_flicker"], 2));
  return result;
}

}  // namespace caiven
