#include "dco.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace caiven {

namespace {

constexpr double kHistory = 40e-9;   // kept for decisions taken up to a few ns back

double fraction(double x) { return x - std::floor(x); }

// Sampler i reads high from the rising crossing of n[i] - n[i+1] to its falling crossing.
bool compared(const Parameters &parameters, int node, double phase) {
  double from = parameters.crossing_rising[node];
  double width = fraction(parameters.crossing_falling[node] - from);
  return fraction(phase - from) < width;
}

}  // namespace

Dco::Dco(const Parameters &parameters) : parameters_(parameters) {
  segments_.push_back({0.0, 0.0, 0.0, -1.0});
}

double Dco::frequency(const RingCodes &codes) const {
  if (!codes.running) return 0.0;
  double base = parameters_.band_hz(codes.band, codes.wint);

  // Proportional loads
  // The bands are measured with 7 loads of range x1. A load moves f by about f C/C_node, so its effect
  // scales with about f squared from where the unit was measured.
  double scale = std::pow(base / parameters_.unit_at_hz, parameters_.unit_exponent);
  double shift = parameters_.unit_hz[0] * 7 - parameters_.unit_hz[codes.range] * codes.loads;
  return (base + scale * shift) * (1.0 + disturbance_);
}

double Dco::frequency_now() const {
  const Segment &last = segments_.back();
  return last.hz * (1.0 + bias_error(last.start));
}

double Dco::bias_error(double time) const {
  const Segment &last = segments_.back();
  if (last.opened < 0.0 || parameters_.vbp_time_constant <= 0.0 || time < last.opened) return 0.0;
  return parameters_.vbp_step * (1.0 - std::exp(-(time - last.opened) / parameters_.vbp_time_constant));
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
  // vbp moves by the leakage drop through the filter after the bypass opens, and the frequency follows it.
  double tau = parameters_.vbp_time_constant;
  if (segment.opened >= 0.0 && tau > 0.0 && time > segment.opened) {
    double from = std::max(segment.start, segment.opened);
    double settled = (time - from) - tau * (std::exp(-(from - segment.opened) / tau) -
                                            std::exp(-(time - segment.opened) / tau));
    phase += segment.hz * parameters_.vbp_step * settled;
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
    current.opened = time + opening_delay_;
  }
  codes_ = codes;
  current.hz = frequency(codes);
}

void Dco::disturb(double time, double fraction) {
  advance(time);
  disturbance_ = fraction;
  segments_.back().hz = frequency(codes_);
}

void Dco::shift_phase(double cycles) {
  for (auto &segment : segments_) segment.phase += cycles;
}

// SAMPLING

unsigned ring_word(const Parameters &parameters, double phase) {
  unsigned word = 0;
  for (int node = 0; node < kNodes; ++node)
    if (compared(parameters, node, phase)) word |= 1u << node;
  return word;
}

unsigned sample_state(const Dco &dco, const Parameters &parameters, double fref) {
  unsigned word = 0;
  for (int node = 0; node < kNodes; ++node) {
    // The crossing nearest the sampling edge sets which decision instant applies.
    double rising = parameters.sampler_rising[node];
    double falling = parameters.sampler_falling[node];
    double phase = dco.phase_at(fref + 0.5 * (rising + falling));
    double to_rising = std::fabs(fraction(phase - parameters.crossing_rising[node] + 0.5) - 0.5);
    double to_falling = std::fabs(fraction(phase - parameters.crossing_falling[node] + 0.5) - 0.5);
    double instant = to_falling < to_rising ? falling : rising;
    if (compared(parameters, node, dco.phase_at(fref + instant))) word |= 1u << node;
  }
  return word;
}

unsigned sample_count(const Dco &dco, const Parameters &parameters, double fref) {
  // The counter holds every clk_out rise up to the first one at or after the retime decision. ckr is
  // decided on a ckv fall half a ring period before fref_s, so a measured instant is kept as a lead on
  // half the period that it was measured at.
  double retime = parameters.retime;
  double hz = dco.frequency_now();
  if (parameters.retime_period > 0.0 && hz > 0.0) retime += 0.5 * parameters.retime_period - 0.5 / hz;
  double edges = std::ceil(dco.phase_at(fref + retime - parameters.buffer_delay));
  return static_cast<unsigned>(static_cast<long long>(edges) & 31);
}

bool sample_align(const Dco &dco, const Parameters &parameters, double fref) {
  return fraction(dco.phase_at(fref + parameters.align - parameters.buffer_delay)) < 0.5;
}

}  // namespace caiven
