#pragma once

#include <deque>

#include "parameters.hpp"

namespace caiven {

// Codes as they reach the ring.
struct RingCodes {
  int band = 16;
  int wint = 64;
  int loads = 7;
  int range = 0;
  bool running = false;   // ring_en
  bool bypass = true;     // vbp filter bypass closed
};

// Frequency law f(band, I, prop, range) and the phase of n0 in cycles (an integer at each n0 rise).
// The phase advances between events at the frequency of the codes in place, times the bias error.
class Dco {
 public:
  explicit Dco(const Parameters &parameters);

  double frequency(const RingCodes &codes) const;
  double frequency_now() const;
  void apply(double time, const RingCodes &codes);
  void advance(double time);
  double phase_at(double time) const;        // from the kept history, up to the present
  double now() const { return segments_.back().start; }
  const RingCodes &codes() const { return codes_; }
  void shift_phase(double cycles);           // the held phase at release, for start-phase sweeps
  void disturb(double time, double fraction); // frequency error from outside the loop, as a supply step
  double bias_error(double time) const;      // fractional frequency change of the vbp filter so far
  // The ring sees every opening of the bypass this much later than the core makes it, which stands
  // for a shorter bias wait before band search.
  void delay_opening(double seconds) { opening_delay_ = seconds; }

 private:
  struct Segment {
    double start;
    double phase;
    double hz;            // code frequency, zero while held
    double opened;        // bypass opening time, negative while closed
  };

  double phase_in(const Segment &segment, double time) const;

  const Parameters &parameters_;
  RingCodes codes_;
  double disturbance_ = 0.0;
  double opening_delay_ = 0.0;
  std::deque<Segment> segments_;
};

// TDC, counter and alignment flop, each taken at its own decision instant after the fref_s rise.
unsigned sample_state(const Dco &dco, const Parameters &parameters, double fref);
unsigned sample_count(const Dco &dco, const Parameters &parameters, double fref);
bool sample_align(const Dco &dco, const Parameters &parameters, double fref);

// Word of the nine adjacent-node comparisons at n0 phase x (cycles), all taken at one instant.
unsigned ring_word(const Parameters &parameters, double phase);

}  // namespace caiven
