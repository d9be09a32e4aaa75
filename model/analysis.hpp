#pragma once

#include <complex>
#include <vector>

namespace caiven {

// Complex amplitude of the tone at cycles_per_sample in x, by correlation over whole periods.
std::complex<double> tone(const std::vector<double> &x, double cycles_per_sample);

// Closed-loop phase transfer of the loop equations, in TDC steps:
// L(z) = (a + r / (1 - z^-1)) z^-(latency + 1) / (1 - z^-1), H = L / (1 + L).
std::complex<double> closed_loop(double hz, double reference_hz, double a, double r, int latency);

struct Response {
  double bandwidth_hz = 0.0;   // first -3 dB crossing, interpolated in dB
  double peaking_db = 0.0;     // largest gain, never below 0
};

// Bandwidth and peaking from |H| at rising frequencies. Throws when the gain never falls to -3 dB.
Response response(const std::vector<double> &hz, const std::vector<double> &gain_db);

// a - b moved by whole periods to within half a period of zero.
double wrapped_difference(double a, double b, double period);

struct WrappedMean {
  double mean = 0.0;   // within half a period of zero
  double rms = 0.0;    // spread about the mean
};

// Mean and spread of phases that may lie either side of the half-period wrap, such as clk_out after
// fref_s with the lock point half a DCO period away: each phase is taken within half a period of the
// first one. A plain mean of -168 and +162 ps at 333 ps reads -3 ps. Throws on no phases or a period
// that is not positive.
WrappedMean wrapped_mean(const std::vector<double> &phase, double period);

}  // namespace caiven
