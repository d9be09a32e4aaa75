#pragma once

#include <array>
#include <istream>
#include <map>
#include <string>
#include <vector>

namespace caiven {

constexpr int kBands = 32;
constexpr int kNodes = 9;
constexpr int kRanges = 3;
constexpr int kMidCode = 64;     // integral code at which band search reads every band

// One measured point of a band's tuning curve.
struct TuningPoint {
  int code;
  double hz;
};

// Block figures at one corner. Every time is in seconds after the fref_s rise.
struct Parameters {
  double reference_hz = 250e6;
  std::array<std::vector<TuningPoint>, kBands> bands;     // at range x1 with 7 loads connected
  std::array<int, kBands> cap_word{};                      // band table
  std::array<double, kRanges> unit_hz{};                   // one load, ranges x1, x3, x9
  double unit_at_hz = 0.0;                                 // frequency where unit_hz was taken
  double unit_exponent = 2.0;                              // unit_hz scales as f^unit_exponent
  std::array<double, kNodes> crossing_rising{};            // n[i] - n[i+1] rises, cycles after n0 rises
  std::array<double, kNodes> crossing_falling{};           // and falls
  std::array<double, kNodes> sampler_rising{};             // decision of sampler i, n[i] rising
  std::array<double, kNodes> sampler_falling{};            // decision of sampler i, n[i] falling
  double retime = 0.0;      // a clk_out rise at or after this instant makes ckr
  double retime_period = 0.0;  // ring period that retime was measured at; 0 keeps retime fixed in time
  double align = 0.0;       // decision of the alignment flop
  double buffer_delay = 0.0;// n0 rise to clk_out rise
  double clock_delay = 0.0; // fref_s rise to clk_ref rise
  double switch_delay = 0.0;// clk_ref rise to new band, loads, range and ring_en at the ring
  double code_delay = 0.0;  // clk_ref rise to the new weights at the ring, through the DACs
  double vbp_step = 0.0;    // fractional frequency change from the bypass opening to the settled filter
  double vbp_time_constant = 0.0;
  std::map<std::string, std::string> sources;              // where each group came from

  double band_hz(int band, double code) const;
  int band_of_word(int cap) const;   // throws on a word outside the table
  void check() const;       // throws on a missing or impossible figure
};

// Crossings of an even ring: n[i] switches i/18 of a period after n0 (odd nodes half a period later),
// and its comparison with n[i+1] crosses half a stage after that.
void ideal_crossings(Parameters &parameters);

Parameters read_parameters(std::istream &stream);
Parameters read_parameters_file(const std::string &path);

// Typed-in design values for the logic bench, which has no corner: tuning from the band plan at tt,
// decision instants from the sampler and retime benches at tt.
Parameters nominal_parameters();

}  // namespace caiven
