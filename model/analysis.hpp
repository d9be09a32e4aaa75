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

}  // namespace caiven
