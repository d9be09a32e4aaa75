#include "parameters.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace caiven {

double Parameters::band_hz(int band, double code) const {
  if (band < 0 || band >= kBands) throw std::out_of_range("band " + std::to_string(band));
  const auto &points = bands[band];
  if (points.empty()) throw std::runtime_error("band " + std::to_string(band) + " has no tuning points");
  // A band measured at mid code alone, where band search reads it, is held flat. Another code reaches it
  // only between a band switch and its weights.
  if (points.size() == 1) return points.front().hz;

  // Piecewise linear between measured codes, extended along the end segments
  std::size_t upper = 1;
  while (upper + 1 < points.size() && points[upper].code < code) ++upper;
  const TuningPoint &low = points[upper - 1];
  const TuningPoint &high = points[upper];
  double slope = (high.hz - low.hz) / (high.code - low.code);
  return low.hz + slope * (code - low.code);
}

int Parameters::band_of_word(int cap) const {
  for (int band = 0; band < kBands; ++band)
    if (!bands[band].empty() && cap_word[band] == cap) return band;
  throw std::runtime_error("cap word " + std::to_string(cap) + " is not in the band table");
}

void Parameters::check() const {
  auto need = [](bool good, const std::string &what) {
    if (!good) throw std::runtime_error("parameters: " + what);
  };
  need(reference_hz > 0.0, "reference_hz must be positive");
  // A bench that uses one band measures that band only, so a band may have no points.
  int measured = 0;
  for (int band = 0; band < kBands; ++band) {
    const auto &points = bands[band];
    if (points.empty()) continue;
    ++measured;
    need(points.size() >= 2 || points.front().code == kMidCode,
         "band " + std::to_string(band) + " needs at least two codes, or mid code alone");
    for (std::size_t k = 1; k < points.size(); ++k) {
      need(points[k].code > points[k - 1].code, "band " + std::to_string(band) + " codes must rise");
      need(points[k].hz > points[k - 1].hz, "band " + std::to_string(band) + " is not monotonic");
    }
    for (int other = 0; other < band; ++other)
      need(bands[other].empty() || cap_word[band] != cap_word[other],
           "bands " + std::to_string(other) + " and " + std::to_string(band) + " share a cap word");
  }
  need(measured > 0, "no band is measured");
  for (int range = 0; range < kRanges; ++range)
    need(unit_hz[range] > 0.0, "unit of range " + std::to_string(range) + " is missing");
  need(unit_at_hz > 0.0, "unit_at_hz is missing");
  need(unit_exponent > 0.0 && unit_exponent < 4.0, "unit_exponent out of range");
  for (int node = 0; node < kNodes; ++node) {
    double width = crossing_falling[node] - crossing_rising[node];
    need(width - std::floor(width) > 0.3 && width - std::floor(width) < 0.7,
         "crossings of sampler " + std::to_string(node) + " are not about half a period apart");
  }
  need(buffer_delay > 0.0 && buffer_delay < 1e-9, "buffer_delay out of range");
  need(clock_delay >= 0.0 && clock_delay < 1e-9, "clock_delay out of range");
  need(switch_delay > 0.0 && switch_delay < 0.5e-9, "switch_delay out of range");
  need(code_delay >= switch_delay && code_delay < 1.5e-9, "code_delay out of range");
  need(vbp_time_constant >= 0.0, "vbp_time_constant is negative");
  for (int node = 0; node < kNodes; ++node)
    need(std::fabs(sampler_rising[node]) < 0.5e-9 && std::fabs(sampler_falling[node]) < 0.5e-9,
         "sampler " + std::to_string(node) + " decision out of range");
}

// FILE FORMAT
// One figure a line, '#' starts a comment:
//   reference_hz 250e6
//   band BAND CODE HZ
//   word BAND CAP
//   unit RANGE HZ          (range 0, 1, 2 for x1, x3, x9)
//   sampler NODE RISING FALLING
//   crossing NODE RISING FALLING  (cycles after the n0 rise)
//   source GROUP TEXT
// and the scalars by their member names.
void ideal_crossings(Parameters &parameters) {
  for (int node = 0; node < kNodes; ++node) {
    double rise = ((node % 2 == 0) ? node : node + 9) / 18.0;
    parameters.crossing_rising[node] = rise + 1.0 / 36.0;
    parameters.crossing_falling[node] = rise + 1.0 / 36.0 + 0.5;
  }
}

Parameters read_parameters(std::istream &stream) {
  Parameters parameters;
  ideal_crossings(parameters);
  std::map<std::string, double *> scalars = {
      {"reference_hz", &parameters.reference_hz},
      {"unit_at_hz", &parameters.unit_at_hz},
      {"unit_exponent", &parameters.unit_exponent},
      {"retime", &parameters.retime},
      {"retime_period", &parameters.retime_period},
      {"align", &parameters.align},
      {"buffer_delay", &parameters.buffer_delay},
      {"clock_delay", &parameters.clock_delay},
      {"switch_delay", &parameters.switch_delay},
      {"code_delay", &parameters.code_delay},
      {"vbp_step", &parameters.vbp_step},
      {"vbp_time_constant", &parameters.vbp_time_constant},
  };
  std::string line;
  int number = 0;
  while (std::getline(stream, line)) {
    ++number;
    auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    std::istringstream words(line);
    std::string key;
    if (!(words >> key)) continue;
    auto fail = [&](const std::string &why) {
      throw std::runtime_error("parameters line " + std::to_string(number) + ": " + why);
    };
    if (key == "band") {
      int band, code;
      double hz;
      if (!(words >> band >> code >> hz) || band < 0 || band >= kBands) fail("bad band line");
      parameters.bands[band].push_back({code, hz});
    } else if (key == "word") {
      int band, cap;
      if (!(words >> band >> cap) || band < 0 || band >= kBands || cap < 0 || cap > 255) fail("bad word line");
      parameters.cap_word[band] = cap;
    } else if (key == "unit") {
      int range;
      double hz;
      if (!(words >> range >> hz) || range < 0 || range >= kRanges) fail("bad unit line");
      parameters.unit_hz[range] = hz;
    } else if (key == "sampler") {
      int node;
      double rising, falling;
      if (!(words >> node >> rising >> falling) || node < 0 || node >= kNodes) fail("bad sampler line");
      parameters.sampler_rising[node] = rising;
      parameters.sampler_falling[node] = falling;
    } else if (key == "crossing") {
      int node;
      double rising, falling;
      if (!(words >> node >> rising >> falling) || node < 0 || node >= kNodes) fail("bad crossing line");
      parameters.crossing_rising[node] = rising;
      parameters.crossing_falling[node] = falling;
    } else if (key == "source") {
      std::string group, text;
      if (!(words >> group)) fail("bad source line");
      std::getline(words, text);
      parameters.sources[group] = text;
    } else if (scalars.count(key)) {
      if (!(words >> *scalars[key])) fail("no value for " + key);
    } else {
      fail("unknown key " + key);
    }
    std::string rest;
    if (key != "source" && (words >> rest)) fail("trailing text '" + rest + "'");
  }
  for (auto &points : parameters.bands)
    std::sort(points.begin(), points.end(),
              [](const TuningPoint &a, const TuningPoint &b) { return a.code < b.code; });
  parameters.check();
  return parameters;
}

Parameters read_parameters_file(const std::string &path) {
  std::ifstream stream(path);
  if (!stream) throw std::runtime_error("cannot open " + path);
  return read_parameters(stream);
}

Parameters nominal_parameters() {
  Parameters parameters;
  ideal_crossings(parameters);

  // BAND PLAN
  // The band table's cap words and typical middle frequencies, with a fine range that grows from 10.5%
  // in band 0 to 22% in band 31 and a curve that bends a little, as the typical dco bench gave.
  struct Band {
    int word;
    double middle_hz;
  };
  const Band plan[kBands] = {
#include "band_plan.inc"
  };
  for (int band = 0; band < kBands; ++band) {
    parameters.cap_word[band] = plan[band].word;
    double range = 0.105 + (0.22 - 0.105) * band / (kBands - 1);
    double middle = plan[band].middle_hz;
    double low = middle / (1.0 + 0.52 * range);
    double high = low * (1.0 + range);
    parameters.bands[band] = {{0, low}, {64, middle}, {127, high}};
  }

  // PROPORTIONAL UNIT
  // About 1 MHz a load at 3.0 GHz, and the range input puts 1, 3 or 9 unit capacitors behind a switch.
  parameters.unit_at_hz = 3.0e9;
  parameters.unit_hz = {1.0e6, 3.0e6, 9.0e6};

  // DECISION INSTANTS
  // Sampler bench at tt: 12 ps at the low crossing (n[i] falling), 4 ps at the high one. A clk_out rise
  // 1.5 ps before fref_s still makes ckr (retime bench). Buffer bench: 30 ps from n0 to clk_out.
  parameters.sampler_rising.fill(4e-12);
  parameters.sampler_falling.fill(12e-12);
  parameters.retime = -1.5e-12;
  parameters.align = 8e-12;
  parameters.buffer_delay = 30e-12;
  parameters.clock_delay = 40e-12;
  parameters.switch_delay = 50e-12;
  parameters.code_delay = 0.8e-9;

  // VBP FILTER
  // Hand runs of the bias at tt: the load gates' leakage drops 0.52 mV across the filter resistor once
  // the bypass opens, with 50 us, and df/dvbp is -19.4 GHz/V at 3.05 GHz.
  parameters.vbp_step = -19.4e9 * 0.52e-3 / 3.05e9;
  parameters.vbp_time_constant = 50e-6;
  parameters.sources["all"] = "typed-in nominal values at tt";
  parameters.check();
  return parameters;
}

}  // namespace caiven
