#include "dco.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace caiven {

namespace {

constexpr double kHistory = 40e-9;   // kept for decisions taken up to a few ns back

double fraction(double x) { return x - std::floor(x); }

// n[i] rises at i/18 of the period for even i and (i + 9)/18 for odd i, since the edge passes every
// stage twice a period and each stage inverts.
double rise_phase(int node) { return ((node % 2 == 0) ? node : node + 9) / 18.0; }

// Sampler i compares n[i] with n[i+1]. Their difference crosses half a stage delay after n[i] switches.
double comparison_phase(int node) { return rise_phase(node) + 1.0 / 36.0; }

}  // namespace

Dco::Dco(const Parameters &parameters) : parameters_(parameters) {
  segments_.push_back({0.0, 0.0, 0.0, -1.0});
}

double Dco::frequency(const RingCodes &codes) const {
  if (!codes.running) return 0.0;
  double base = parameters_.band_hz(codes.band, codes.wint);

  // Proportional loads
  // The bands are measured with 7 loads of range x1, and a load moves f by C/C_node, so its effect
  // scales with f squared from where the unit was measured.
  double scale = (base / parameters_.unit_at_hz) * (base / parameters_.unit_at_hz);
  double shift = parameters_.unit_hz[0] * 7 - parameters_.unit_hz[codes.range] * codes.loads;
  return base + scale * shift;
}

double Dco::frequency_now() const {
  const Segment &last = segments_.back();
  return last.hz * (1.0 + bias_error(last.start));
}

double Dco::bias_error(double time) const {
  const Segment &last = segments_.back();
  if (last.opened < 0.0 || parameters_.vbp_time_constant <= 0.0 || time < last.opened) return 0.0;
  return parameters_.vbp_step * std::exp(-(time - last.opened) / parameters_.vbp_time_constant);
}

double Dco::phase_at(double time) const {
  if (time > now() + 1e-15) throw std::logic_error("phase asked in the future");
  auto it = segments_.rbegin();
  while (it != segments_.rend() && it->start > time) ++it;
  if (it == segments_.rend()) throw std::logic_error("phase asked before the kept history");
  return phase_in(*it, time);
}

double Dco::phase_in(const Segment &segment, double time) const {
  double phase = segment.phase + segment.hz * (time - segment.start);

  // Bias error
  // vbp settles through the filter after the bypass opens, and the frequency follows it.
  double tau = parameters_.vbp_time_constant;
  if (segment.opened >= 0.0 && tau > 0.0 && time > segment.opened) {
    double from = std::max(segment.start, segment.opened);
    phase += segment.hz * parameters_.vbp_step * tau *
             (std::exp(-(from - segment.opened) / tau) - std::exp(-(time - segment.opened) / tau));
  }
  return phase;
}

void Dco::advance(double time) {
  if (time < now()) throw std::logic_error("time runs backwards");
  const Segment last = segments_.back();
  segments_.push_back({time, phase_in(last, time), last.hz, last.opened});
  while (segments_.size() > 2 && segments_[1].start < time - kHistory) segments_.pop_front();
}

void Dco::apply(double time, const RingCodes &codes) {
  advance(time);
  Segment &current = segments_.back();
  if (codes.bypass) {
    current.opened = -1.0;
  } else if (codes_.bypass || current.opened < 0.0) {
    current.opened = time;
  }
  codes_ = codes;
  current.hz = frequency(codes);
}

void Dco::shift_phase(double cycles) {
  for (auto &segment : segments_) segment.phase += cycles;
}

// SAMPLING

unsigned ring_word(double phase) {
  unsigned word = 0;
  for (int node = 0; node < kNodes; ++node)
    if (fraction(phase - comparison_phase(node)) < 0.5) word |= 1u << node;
  return word;
}

unsigned sample_state(const Dco &dco, const Parameters &parameters, double fref) {
  unsigned word = 0;
  for (int node = 0; node < kNodes; ++node) {
    // The crossing nearest the sampling edge sets which decision instant applies.
    double rising = parameters.sampler_rising[node];
    double falling = parameters.sampler_falling[node];
    double position = fraction(dco.phase_at(fref + 0.5 * (rising + falling)) - comparison_phase(node));
    double instant = (std::fabs(position - 0.5) < 0.25) ? falling : rising;
    if (fraction(dco.phase_at(fref + instant) - comparison_phase(node)) < 0.5) word |= 1u << node;
  }
  return word;
}

unsigned sample_count(const Dco &dco, const Parameters &parameters, double fref) {
  // The counter holds every clk_out rise up to the first one at or after the retime decision.
  double edges = std::ceil(dco.phase_at(fref + parameters.retime - parameters.buffer_delay));
  return static_cast<unsigned>(static_cast<long long>(edges) & 31);
}

bool sample_align(const Dco &dco, const Parameters &parameters, double fref) {
  return fraction(dco.phase_at(fref + parameters.align - parameters.buffer_delay)) < 0.5;
}

}  // namespace caiven
