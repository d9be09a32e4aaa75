#include "experiments.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <memory>
#include <stdexcept>

#include "analysis.hpp"

namespace caiven {

namespace {

constexpr long kWriteCycle = kResetCycles + 8;

double fraction(double x) { return x - std::floor(x); }

double ring_frequency(const Parameters &parameters, int band, double code, int range) {
  Dco dco(parameters);
  RingCodes codes;
  codes.band = band;
  codes.range = range;
  codes.running = true;
  codes.loads = 7;
  // The tuning curve is piecewise linear, so the fraction of I is interpolated by hand.
  double low = std::floor(code);
  codes.wint = static_cast<int>(low);
  double f_low = dco.frequency(codes);
  codes.wint = static_cast<int>(low) + 1;
  double f_high = dco.frequency(codes);
  return f_low + (code - low) * (f_high - f_low);
}

double solve_code(const Parameters &parameters, int band, int range, double target) {
  double low = -128.0;
  double high = 255.0;
  for (int k = 0; k < 60; ++k) {
    double middle = 0.5 * (low + high);
    (ring_frequency(parameters, band, middle, range) < target ? low : high) = middle;
  }
  return 0.5 * (low + high);
}

}  // namespace

// START STATE

StartState settled_start(const Parameters &parameters, int fcw) {
  const double target = fcw * parameters.reference_hz;
  const int multipliers[kRanges] = {1, 3, 9};
  StartState start;
  start.fcw = fcw;

  // Band nearest the target at mid code whose codes reach it, as band search picks it
  int best_band = -1;
  double best_distance = 1e9;
  for (int band = 0; band < kBands; ++band) {
    if (parameters.bands[band].size() < 2) continue;
    double code = solve_code(parameters, band, 0, target);
    double distance = std::fabs(ring_frequency(parameters, band, 64.0, 0) - target);
    if (code >= 0.0 && code <= 127.0 && distance < best_distance) {
      best_distance = distance;
      best_band = band;
    }
  }
  if (best_band < 0) throw std::runtime_error("no band reaches " + std::to_string(target / 1e9) + " GHz");
  start.band = best_band;

  // Trims
  double code = solve_code(parameters, best_band, 0, target);
  // K over a step of 16 LSB each way, as gain normalisation counts it
  double lsb = (ring_frequency(parameters, best_band, code + 16.0, 0) - ring_frequency(parameters, best_band, code - 16.0, 0)) / 32.0;
  start.gain_integral = std::min(kIntegralNominalHz / lsb, 255.0 / 64.0);
  double scale = (target / parameters.unit_at_hz) * (target / parameters.unit_at_hz);

  int best_range = 0;
  double best_error = 1e9;
  for (int range = 0; range < kRanges; ++range) {
    double unit = Core::ring_range() ? scale * parameters.unit_hz[range]
                                     : scale * parameters.unit_hz[0] * multipliers[range] * start.gain_integral;
    double error = std::fabs(std::log(unit / kUnitNominalHz));
    if (error < best_error) {
      best_error = error;
      best_range = range;
    }
  }
  start.range = best_range;
  start.gain_proportional = Core::ring_range() ? std::min(kUnitNominalHz / (scale * parameters.unit_hz[best_range]), 255.0 / 64.0)
                                               : start.gain_integral;
  start.integral = solve_code(parameters, best_band, Core::ring_range() ? best_range : 0, target);
  return start;
}

// TILE

Tile::Tile(const Parameters &parameters, double phase_steps) : loop(parameters, core) {
  core.set_reset(true);
  loop.before_cycle = [this, &parameters, phase_steps](long cycle) {
    if (cycle == kResetCycles) core.set_reset(false);

    // Level 0 is the reset level at FCW 6. Its FCW is written once the core is out of its synchronised
    // reset and while the sequencer still waits for the bias.
    if (cold_fcw_ && cycle == kWriteCycle) core.write_level(0, cold_fcw_);
    if (cold_fcw_ && cycle == kWriteCycle + 1) core.end_write();

    if (released_at_ < 0 && loop.dco.codes().running) {
      // Place clk_out phase_steps after this fref_s rise, as a different held state would.
      double edge = loop.fref(cycle);
      loop.dco.advance(edge);
      double hz = loop.dco.frequency_now();
      double wanted = -phase_steps / 18.0 + hz * parameters.buffer_delay;
      loop.dco.shift_phase(fraction(wanted - loop.dco.phase_at(edge)));
      released_at_ = cycle;
    }
  };
}

void Tile::configure(int level, int fcw) {
  core.write_level(level, fcw);
  loop.run(1);
  core.end_write();
}

void Tile::request(int level) {
  constexpr long kPatience = 64;
  core.request_level(level, true);
  long waited = 0;
  while (!core.status().level_ack) {
    if (++waited > kPatience) throw std::runtime_error("level request never acknowledged");
    loop.run(1);
  }
  core.request_level(level, false);
  while (core.status().level_ack) {
    if (++waited > 2 * kPatience) throw std::runtime_error("level acknowledge never dropped");
    loop.run(1);
  }
}

long Tile::run_until_locked(long limit) {
  for (long cycle = 0; cycle < limit; ++cycle) {
    loop.run(1);
    Status now = core.status();
    if (now.cal_fail) return -1;
    if (now.locked) return cycle;
  }
  return -2;
}

Session::Session(const Parameters &parameters, const StartState &start, double phase_steps)
    : Tile(parameters, phase_steps) {
  core.override_start(start);
}

ColdTile::ColdTile(const Parameters &parameters, int fcw, double phase_steps, long bias_wait)
    : Tile(parameters, phase_steps) {
  if (!Core::has_sequencer()) throw std::runtime_error("the core has no sequencer, so no cold start");
  if (bias_wait < 1 || bias_wait > kBiasWaitCycles)
    throw std::invalid_argument("the bias wait must be 1 to " + std::to_string(kBiasWaitCycles) + " cycles");
  cold_fcw_ = fcw;
  loop.dco.delay_opening((kBiasWaitCycles - bias_wait) / parameters.reference_hz);
}

// BANDWIDTH

// A window of one or two periods of a low tone reads the locked loop's slow cycle as gain, so every
// window holds at least four periods, in whole multiples of the 1000-cycle grid.
long tone_window_cycles(double hz, double reference_hz) {
  constexpr long kGrid = 1000;
  constexpr long kLeastPeriods = 4;
  double periods = hz * kGrid / reference_hz;
  long whole = std::lround(periods);
  if (!(hz > 0.0) || !(reference_hz > 0.0) || whole < 1 || std::fabs(periods - whole) > 1e-6)
    throw std::invalid_argument("a tone must have whole periods in 1000 reference cycles");
  return kGrid * ((kLeastPeriods + whole - 1) / whole);
}

// The reference is phase modulated a few TDC steps deep, one tone at a time, and the output phase is
// compared with it over whole periods of the tone. The modulation keeps |P| above the lock window, so
// the loop rests unmodulated between tones: the sequencer recalibrates a level that stays unlocked
// for its time-out of 2048 cycles.
//
// The tone's depth rises and falls over kRamp cycles either side of the window. A tone cut off at once
// steps the reference phase by up to its depth, and with P already a step or two out that has sent P
// away by a DCO cycle a reference cycle (a 39 MHz tone, ss).
//
// The loop has no noise, so its TDC steps and alignment flop act on a small tone as a fixed limit
// cycle, and where the stored offset leaves the lock point within a TDC step moves the response by up
// to 0.7 dB between 1.5 and 4.5 MHz. Every start phase of the cold start can land on another offset,
// so the gain is averaged over several starts spread across a DCO period.
Bandwidth measure_bandwidth(const Parameters &parameters, int fcw, double depth_steps, int starts, double low_depth_seconds) {
  constexpr long kSettle = 1500;
  constexpr long kTone = 300;
  constexpr long kRamp = 200;
  constexpr long kGrid = 1000;         // whole periods of every tone on a 250 kHz grid
  constexpr long kRest = 400;
  constexpr double kLowTone = 1e6;
  if (starts < 1) throw std::invalid_argument("need at least one start");
  if (!(depth_steps > 0.0) || !(low_depth_seconds > 0.0)) throw std::invalid_argument("tone depths must be positive");

  // Tones every 250 kHz to 10 MHz, then every 1 MHz to 40 MHz
  std::vector<double> tones;
  for (int m = 1; m <= 40; ++m) tones.push_back(m * parameters.reference_hz / kGrid);
  for (int m = 44; m <= 160; m += 4) tones.push_back(m * parameters.reference_hz / kGrid);
  std::vector<std::complex<double>> gains(tones.size());

  double period = 1.0 / (fcw * parameters.reference_hz);
  double depth = 0.0;
  for (int start = 0; start < starts; ++start) {
    // After trim: through the core's own calibrations where it has them.
    double phase_steps = 18.0 * start / starts;
    std::unique_ptr<Tile> tile;
    if (Core::has_sequencer()) {
      tile = std::make_unique<ColdTile>(parameters, fcw, phase_steps);
      if (tile->run_until_locked(kColdStartLimit) < 0) throw std::runtime_error("no lock after the cold start");
    } else {
      tile = std::make_unique<Session>(parameters, settled_start(parameters, fcw), phase_steps);
    }
    Tile &session = *tile;
    double tone_hz = 0.0;
    long tone_start = 0;
    long window_start = 0;
    long window_stop = 0;
    auto envelope = [&](long cycle) {
      double rise = static_cast<double>(cycle - tone_start) / kRamp;
      double fall = static_cast<double>(window_stop + kRamp - cycle) / kRamp;
      double share = std::clamp(std::min(rise, fall), 0.0, 1.0);
      return 0.5 * (1.0 - std::cos(M_PI * share));
    };
    auto modulation = [&](long cycle) {
      return std::sin(2.0 * M_PI * tone_hz * (cycle - window_start) / parameters.reference_hz);
    };
    session.loop.reference_offset = [&](long cycle) {
      if (cycle < tone_start || cycle >= window_stop + kRamp) return 0.0;
      return depth * envelope(cycle) * modulation(cycle);
    };
    session.run(kSettle);

    const int band = session.loop.records.back().codes.band;
    for (std::size_t index = 0; index < tones.size(); ++index) {
      tone_hz = tones[index];
      depth = depth_steps * period / 18.0;
      if (tone_hz < kLowTone) depth = std::max(depth, low_depth_seconds);
      const long length = tone_window_cycles(tone_hz, parameters.reference_hz);
      tone_start = session.cycle();
      window_start = tone_start + kTone;
      window_stop = window_start + length;
      session.run(kTone);
      std::size_t first = session.loop.records.size();
      session.run(length);
      session.run(kRest);
      if (!session.status().locked) throw std::runtime_error("no lock after a tone");

      std::vector<double> input;
      std::vector<double> output;
      for (std::size_t k = first; k < first + static_cast<std::size_t>(length); ++k) {
        const CycleRecord &record = session.loop.records[k];
        if (record.codes.band != band) throw std::runtime_error("the band changed during a tone");
        double offset = session.loop.reference_offset(record.cycle);
        double nominal_phase = record.phase - fcw * parameters.reference_hz * offset;
        input.push_back(offset);
        output.push_back(-(nominal_phase - fcw * static_cast<double>(record.cycle)) * period);
      }
      double cycles_per_sample = tone_hz / parameters.reference_hz;
      gains[index] += tone(output, cycles_per_sample) / tone(input, cycles_per_sample);
    }
  }

  Bandwidth result;
  result.hz = tones;
  for (const auto &gain : gains) result.gain_db.push_back(20.0 * std::log10(std::abs(gain) / starts));
  Response summary = response(result.hz, result.gain_db);
  result.bandwidth_hz = summary.bandwidth_hz;
  result.peaking_db = summary.peaking_db;
  return result;
}

// START PHASE SWEEP
// Each start closes the loop in the acquisition gear. A start fails when it is not locked over its last
// 200 cycles, or when P jumps by half a cycle or more from one cycle to the next after the loop has
// closed, which only a slipped count can do.
Sweep sweep_start_phase(const Parameters &parameters, int fcw, int points, long cycles) {
  constexpr long kJudged = 200;
  StartState start = settled_start(parameters, fcw);
  start.tracking = false;
  Sweep result;
  result.points = points;
  for (int point = 0; point < points; ++point) {
    Session session(parameters, start, 18.0 * point / points);
    session.run(cycles);
    const auto &records = session.loop.records;
    bool slipped = false;
    bool held = true;
    double worst = 0.0;
    for (std::size_t k = 1; k < records.size(); ++k) {
      bool closed = session.released_at() >= 0 && records[k - 1].cycle > session.released_at() + kLatency + 2;
      if (closed && std::fabs(records[k].status.phase_error - records[k - 1].status.phase_error) >= 9.0) slipped = true;
      if (k + kJudged >= records.size()) {
        held = held && records[k].status.locked;
        worst = std::max(worst, std::fabs(records[k].status.phase_error));
      }
    }
    if (slipped || !held) ++result.failures;
    result.worst_steps = std::max(result.worst_steps, worst);
  }
  return result;
}

// COLD START AND RELOCK

ColdStart cold_start(const Parameters &parameters, int fcw, long limit, double phase_steps) {
  ColdTile tile(parameters, fcw, phase_steps);
  long cycles = tile.run_until_locked(limit);
  ColdStart result;
  result.locked = cycles >= 0;
  result.cal_fail = tile.status().cal_fail;
  result.cycles = cycles >= 0 ? cycles : limit;
  return result;
}

// Both levels are calibrated and locked once, the loop sits at the first level, and the switch is timed
// from the tile's request. The window is the 16 reference cycles that end 0.5 us after it.
//
// By then the new level has settled, and the window reads its own phase, which the stored offset and
// the integral word's slow sawtooth place anywhere over about 25 ps at ss. A single switch reads one
// point of that, so the switch is made from several start phases of the cold start and at several
// instants of the sawtooth, and the worst is taken.
Relock relock(const Parameters &parameters, int from, int to, long bias_wait, int starts, int requests) {
  if (!Core::has_levels()) throw std::runtime_error("the core has no level registers, so no relock");
  if (starts < 1 || requests < 1) throw std::invalid_argument("need at least one start and one request");
  constexpr long kLimit = 40000;
  constexpr long kSettle = 2000;
  constexpr long kStagger = 37;
  Relock result;
  for (int start = 0; start < starts; ++start) {
    ColdTile tile(parameters, from, 18.0 * start / starts, bias_wait);
    if (tile.run_until_locked(kColdStartLimit) < 0) throw std::runtime_error("no lock at the first level");
    tile.configure(1, to);
    tile.request(1);
    if (tile.run_until_locked(kLimit) < 0) throw std::runtime_error("no lock at the second level");
    tile.run(kSettle);
    tile.loop.keep_edges = true;

    for (int request = 0; request < requests; ++request) {
      tile.request(0);
      tile.run(kSettle + request * kStagger);

      long first = tile.cycle();
      double asked = tile.loop.fref(first);
      tile.core.request_level(1, true);
      long length = static_cast<long>(std::ceil(0.5e-6 * parameters.reference_hz)) + 2;
      tile.run(length);
      tile.core.request_level(1, false);
      tile.run(4);

      std::vector<double> fref;
      for (const CycleRecord &record : tile.loop.records) fref.push_back(record.fref);
      std::size_t last = static_cast<std::size_t>(first);
      while (last + 1 < fref.size() && fref[last + 1] <= asked + 0.5e-6) ++last;
      Window measured = window(fref, tile.loop.clk_out_edges, last - 15, last);
      double frequency = std::fabs(measured.frequency_hz / (to * parameters.reference_hz) - 1.0) * 100.0;
      result.frequency_error_pct = std::max(result.frequency_error_pct, frequency);
      result.phase_error_ps = std::max(result.phase_error_ps, std::fabs(measured.phase_s) * 1e12);
      result.phase_mean_ps += std::fabs(measured.phase_s) * 1e12 / (starts * requests);
      if (!tile.status().locked) throw std::runtime_error("no lock after the switch");
    }
  }
  return result;
}

// BIAS WAIT
// Band search starts when the core's own wait ends, kBiasWaitCycles after the ring's release.
BiasDrift bias_drift(const Parameters &parameters, int fcw, long bias_wait, long settle) {
  constexpr long kMean = 32;
  ColdTile tile(parameters, fcw, 0.0, bias_wait);
  long cycles = tile.run_until_locked(kColdStartLimit);
  if (cycles < 0) throw std::runtime_error(cycles == -1 ? "cal_fail in the cold start" : "no lock after the cold start");
  long search = tile.released_at() + kBiasWaitCycles;
  long lock = tile.cycle();
  tile.run(kMean + settle);
  if (!tile.status().locked) throw std::runtime_error("lock lost while the vbp filter settles");

  const auto &records = tile.loop.records;
  auto mean_integral = [&](long first) {
    double sum = 0.0;
    for (long k = first; k < first + kMean; ++k) sum += records[k].status.integral;
    return sum / kMean;
  };
  const Dco &dco = tile.loop.dco;
  double at_search = dco.bias_error(tile.loop.fref(search));
  double at_lock = dco.bias_error(tile.loop.fref(lock));
  BiasDrift result;
  result.lock_cycles = lock - search;
  result.search_drift_pct = (at_lock - at_search) * 100.0;
  result.remaining_pct = (parameters.vbp_step - at_lock) * 100.0;
  result.integral_moved_lsb = mean_integral(static_cast<long>(records.size()) - kMean) - mean_integral(lock);
  return result;
}

// STEP RUN

Edges step_run(const Parameters &parameters, const StartState &start, double phase_steps,
               double step_steps, long step_cycle, long cycles) {
  Session session(parameters, start, phase_steps);
  double period = 1.0 / (start.fcw * parameters.reference_hz);
  session.loop.keep_edges = true;
  session.loop.reference_offset = [=](long cycle) {
    return cycle >= step_cycle ? step_steps * period / 18.0 : 0.0;
  };
  session.run(cycles);
  Edges edges;
  for (const CycleRecord &record : session.loop.records) {
    edges.fref.push_back(record.fref);
    edges.phase_error.push_back(record.status.phase_error);
  }
  edges.clk_out = session.loop.clk_out_edges;
  return edges;
}

Window window(const std::vector<double> &fref, const std::vector<double> &clk_out, std::size_t first,
              std::size_t last) {
  if (first > last || last >= fref.size()) throw std::out_of_range("window outside the reference edges");
  auto begin = std::lower_bound(clk_out.begin(), clk_out.end(), fref[first]);
  auto end = std::upper_bound(clk_out.begin(), clk_out.end(), fref[last]);
  if (end - begin < 2) throw std::runtime_error("fewer than two clk_out rises in the window");
  Window result;
  double period = (*(end - 1) - *begin) / static_cast<double>(end - begin - 1);
  result.frequency_hz = 1.0 / period;
  double sum = 0.0;
  for (std::size_t k = first; k <= last; ++k) {
    auto next = std::lower_bound(clk_out.begin(), clk_out.end(), fref[k]);
    if (next == clk_out.end()) throw std::runtime_error("no clk_out rise after a reference edge");
    double offset = *next - fref[k];
    if (offset > 0.5 * period) offset -= period;
    sum += offset;
  }
  result.phase_s = sum / static_cast<double>(last - first + 1);
  return result;
}

// SETTLING RUN

Settled settle_run(const Parameters &parameters, const StartState &start, double phase_steps, long cycles) {
  constexpr long kJudged = 32;
  if (cycles < 2 * kJudged) throw std::runtime_error("a settling run needs at least 64 cycles");
  Session session(parameters, start, phase_steps);
  session.run(cycles);
  const auto &records = session.loop.records;
  Settled result;
  result.released = session.released_at();
  result.locked = true;
  for (std::size_t k = 0; k < records.size(); ++k) {
    const Status &status = records[k].status;
    if (status.locked && result.lock_cycle < 0) result.lock_cycle = records[k].cycle;
    if (k + kJudged < records.size()) continue;
    result.locked = result.locked && status.locked;
    result.integral += status.integral / kJudged;
    result.mean_steps += status.phase_error / kJudged;
    result.worst_steps = std::max(result.worst_steps, std::fabs(status.phase_error));
  }
  return result;
}

// RELOCK FROM ITS PARTS

RelockParts relock_parts(const Parameters &parameters, int from, int to, const Arrival *arrival) {
  if (!Core::has_levels()) throw std::runtime_error("the core has no level registers, so no relock");
  constexpr long kLimit = 40000;
  constexpr long kSettle = 2000;
  constexpr long kMean = 16;
  Parameters local = parameters;
  ColdTile tile(local, from, 0.0);
  tile.loop.keep_edges = true;
  if (tile.run_until_locked(kColdStartLimit) < 0) throw std::runtime_error("no lock at the first level");
  tile.configure(1, to);
  tile.request(1);
  if (tile.run_until_locked(kLimit) < 0) throw std::runtime_error("no lock at the second level");
  tile.run(kSettle);

  RelockParts result;
  std::vector<double> fref;
  for (const CycleRecord &record : tile.loop.records) fref.push_back(record.fref);
  result.level_phase_ps = window(fref, tile.loop.clk_out_edges, fref.size() - kMean - 1, fref.size() - 2).phase_s * 1e12;
  tile.request(0);
  tile.run(kSettle);

  if (arrival) {
    local.clock_delay = arrival->clock_delay;
    local.switch_delay = arrival->switch_delay;
    local.code_delay = arrival->code_delay;
    local.check();
  }
  long start = tile.cycle();
  double asked = tile.loop.fref(start);
  int old_band = tile.loop.records.back().codes.band;
  tile.core.request_level(1, true);
  long length = static_cast<long>(std::ceil(0.5e-6 * parameters.reference_hz)) + 2;
  tile.run(length);
  tile.core.request_level(1, false);
  tile.run(4);

  // The loop ignores the code latency plus one cycle after the new codes leave, then compares again.
  const auto &records = tile.loop.records;
  bool found = false;
  for (std::size_t k = start; k + kLatency + 1 < records.size() && !found; ++k) {
    if (records[k].codes.band != old_band) {
      found = true;
      result.first_phase_error_steps = records[k + kLatency + 1].status.phase_error;
    }
  }
  if (!found) throw std::runtime_error("the band never changed");

  fref.clear();
  for (const CycleRecord &record : records) fref.push_back(record.fref);
  std::size_t last = static_cast<std::size_t>(start);
  while (last + 1 < fref.size() && fref[last + 1] <= asked + 0.5e-6) ++last;
  Window measured = window(fref, tile.loop.clk_out_edges, last - (kMean - 1), last);
  result.frequency_error_pct = (measured.frequency_hz / (to * parameters.reference_hz) - 1.0) * 100.0;
  result.phase_error_ps = measured.phase_s * 1e12;
  return result;
}

namespace {

// Time from each of the last cycles' fref_s rises to the next clk_out rise, wrapped to within half a
// period, in seconds.
std::vector<double> phases_after_reference(const Loop &loop, long cycles) {
  const auto &records = loop.records;
  const auto &edges = loop.clk_out_edges;
  std::vector<double> phase;
  for (std::size_t k = records.size() - cycles - 1; k + 1 < records.size(); ++k) {
    auto next = std::lower_bound(edges.begin(), edges.end(), records[k].fref);
    if (next == edges.end() || next + 1 == edges.end()) throw std::runtime_error("no clk_out rise after a reference edge");
    double period = *(next + 1) - *next;
    double offset = *next - records[k].fref;
    if (offset > 0.5 * period) offset -= period;
    phase.push_back(offset);
  }
  return phase;
}

}  // namespace

// PHASE WANDER

Wander phase_wander(const Parameters &parameters, int fcw, long settle, long cycles) {
  if (cycles < 2) throw std::invalid_argument("the wander needs two cycles or more");
  ColdTile tile(parameters, fcw, 0.0);
  tile.loop.keep_edges = true;
  if (tile.run_until_locked(kColdStartLimit) < 0) throw std::runtime_error("no lock after the cold start");
  tile.run(settle + cycles + 1);
  std::vector<double> phase = phases_after_reference(tile.loop, cycles);
  for (double &value : phase) value *= 1e12;
  Wander result;
  for (double value : phase) result.mean_ps += value / phase.size();
  for (std::size_t k = 0; k < phase.size(); ++k) {
    result.rms_ps += (phase[k] - result.mean_ps) * (phase[k] - result.mean_ps) / phase.size();
    if (k) result.largest_step_ps = std::max(result.largest_step_ps, std::fabs(phase[k] - phase[k - 1]));
  }
  result.rms_ps = std::sqrt(result.rms_ps);
  return result;
}

}  // namespace caiven

namespace caiven {

namespace {

struct PhaseWindow {
  double mean_s = 0.0;
  double rms_s = 0.0;
  double integral = 0.0;
  double worst_steps = 0.0;
  double period_s = 0.0;
  bool locked = true;
};

// Mean and spread of the time from each fref_s rise to the next clk_out rise over the last cycles.
PhaseWindow last_window(const Loop &loop, long cycles) {
  const auto &records = loop.records;
  if (static_cast<long>(records.size()) < cycles + 2) throw std::runtime_error("the run is shorter than its window");
  PhaseWindow result;
  std::vector<double> phase = phases_after_reference(loop, cycles);
  for (std::size_t k = records.size() - cycles - 1; k + 1 < records.size(); ++k) {
    result.integral += records[k].status.integral / cycles;
    result.worst_steps = std::max(result.worst_steps, std::fabs(records[k].status.phase_error));
    result.locked = result.locked && records[k].status.locked;
  }
  // The DCO period over the window, for the wrap
  const auto &edges = loop.clk_out_edges;
  auto first = std::lower_bound(edges.begin(), edges.end(), records[records.size() - cycles - 1].fref);
  if (edges.end() - first < 2) throw std::runtime_error("too few clk_out rises in the window");
  double period = (edges.back() - *first) / static_cast<double>(edges.end() - first - 1);
  WrappedMean around = wrapped_mean(phase, period);
  result.mean_s = around.mean;
  result.rms_s = around.rms;
  result.period_s = period;
  return result;
}

}  // namespace

// ALIGNED START
// The offset is not an output of the core, so it is found from the lock point that it sets. An override
// start runs without the alignment flop's fine term, so its lock point moves with the offset in runs
// about a TDC step long, with gaps between them, and it may not reach the cold start's lock point
// exactly. Override starts at the cold start's codes are run at offsets a sixteenth of a step apart
// around the guess, and the one whose mean phase comes nearest the cold start's is taken.
AlignedStart aligned_start(const Parameters &parameters, int fcw, double gain_integral, double gain_proportional,
                           double offset_guess, long settle, long window_cycles) {
  constexpr int kSpan = 144;             // sixteenths of a step each side of the guess, half a cycle
  constexpr long kOverrideSettle = 1000;
  const double step_s = 1.0 / (fcw * parameters.reference_hz * 18.0);
  const double resolution = fcw / 256.0;   // one offset unit, steps

  ColdTile tile(parameters, fcw, 0.0);
  tile.loop.keep_edges = true;
  AlignedStart result;
  result.lock_cycle = tile.run_until_locked(kColdStartLimit);
  if (result.lock_cycle == -1) throw std::runtime_error("the cold start ended in cal_fail");
  if (result.lock_cycle < 0) throw std::runtime_error("no lock after the cold start");
  tile.run(settle + window_cycles);
  PhaseWindow cold = last_window(tile.loop, window_cycles);
  if (!cold.locked) throw std::runtime_error("the lock flag fell in the cold start's window");
  const RingCodes &codes = tile.loop.records.back().codes;
  result.band = codes.band;
  result.range = codes.range;
  result.integral = std::round(cold.integral * 4096.0) / 4096.0;
  result.phase_s = cold.mean_s;
  result.phase_rms_s = cold.rms_s;
  result.worst_steps = cold.worst_steps;

  StartState start;
  start.fcw = fcw;
  start.band = result.band;
  start.range = result.range;
  start.integral = result.integral;
  start.gain_integral = gain_integral;
  start.gain_proportional = gain_proportional;
  start.tracking = true;
  double best = 1.0;
  for (int k = -kSpan; k <= kSpan; ++k) {
    start.phase_offset = std::round((offset_guess + k / 16.0) / resolution) * resolution;
    Session session(parameters, start, result.phase_s / step_s);
    session.loop.keep_edges = true;
    session.run(kOverrideSettle + window_cycles);
    PhaseWindow held = last_window(session.loop, window_cycles);
    double miss = std::fabs(wrapped_difference(held.mean_s, result.phase_s, held.period_s));
    if (held.locked && miss < best) {
      best = miss;
      result.offset_steps = start.phase_offset;
      result.override_phase_s = held.mean_s;
      result.from_guess = k / 16.0;
    }
  }
  if (best >= 1.0) throw std::runtime_error("no override start around the guessed offset holds lock");
  return result;
}

}  // namespace caiven

namespace caiven {

// LEVEL SWITCHING

// Closed walk through every ordered pair of levels exactly once, from the given level (Hierholzer).
std::vector<int> pair_walk(int levels, int first) {
  if (levels < 2 || first < 0 || first >= levels) throw std::invalid_argument("a walk needs two levels and a first one among them");
  std::vector<std::vector<int>> left(levels);
  for (int from = 0; from < levels; ++from)
    for (int to = levels - 1; to >= 0; --to)
      if (to != from) left[from].push_back(to);
  std::vector<int> stack{first};
  std::vector<int> walk;
  while (!stack.empty()) {
    int level = stack.back();
    if (left[level].empty()) {
      walk.push_back(level);
      stack.pop_back();
    } else {
      stack.push_back(left[level].back());
      left[level].pop_back();
    }
  }
  std::reverse(walk.begin(), walk.end());
  return walk;
}


// A switch still outside the bar at fref[last] reads one reference period past it.
double settle_time(const std::vector<double> &fref, const std::vector<double> &clk_out, std::size_t first,
                   std::size_t last, double target_hz, double bar) {
  constexpr std::size_t kSpan = 16;
  if (last >= fref.size() || last < first + kSpan - 1) throw std::out_of_range("the judged span is shorter than one window");
  if (!(target_hz > 0.0) || !(bar > 0.0)) throw std::invalid_argument("target and bar must be positive");
  std::size_t settled = last + 1;
  for (std::size_t end = last; end >= first + kSpan - 1; --end) {
    double error = window(fref, clk_out, end - (kSpan - 1), end).frequency_hz / target_hz - 1.0;
    if (std::fabs(error) > bar) break;
    settled = end;
    if (end == 0) break;
  }
  double period = (fref[last] - fref[first]) / static_cast<double>(last - first);
  return settled <= last ? fref[settled] - fref[first] : fref[last] - fref[first] + period;
}

namespace {

constexpr long kLevelLimit = 40000;
constexpr long kLevelSettle = 600;
constexpr long kLevelStagger = 37;
constexpr long kJudgedCycles = 16;
constexpr double kSwitchTime = 0.5e-6;
constexpr double kFrequencyBar = 1e-3;

std::vector<double> reference_edges(const Loop &loop) {
  std::vector<double> fref;
  fref.reserve(loop.records.size());
  for (const CycleRecord &record : loop.records) fref.push_back(record.fref);
  return fref;
}

// Runs the tile to 0.5 us after the request made before reference edge `first` and judges the switch.
LevelSwitch judge(Tile &tile, long first, int from, int to) {
  const double reference_hz = 1.0 / tile.loop.reference_period();
  const double target = kLevelFcws[to] * reference_hz;
  long length = static_cast<long>(std::ceil(kSwitchTime * reference_hz)) + 2;
  if (first + length > tile.cycle()) tile.run(first + length - tile.cycle());

  std::vector<double> fref = reference_edges(tile.loop);
  const double asked = fref[first];
  std::size_t last = static_cast<std::size_t>(first);
  while (last + 1 < fref.size() && fref[last + 1] <= asked + kSwitchTime) ++last;
  const auto &edges = tile.loop.clk_out_edges;

  LevelSwitch result;
  result.from = from;
  result.to = to;
  Window at = window(fref, edges, last - (kJudgedCycles - 1), last);
  result.frequency_error_pct = (at.frequency_hz / target - 1.0) * 100.0;
  result.phase_error_ps = at.phase_s * 1e12;
  result.settle_s = settle_time(fref, edges, static_cast<std::size_t>(first), last, target, kFrequencyBar);
  return result;
}

// A level request through the handshake, judged at 0.5 us; the new level must then lock.
LevelSwitch switch_level(Tile &tile, int from, int to) {
  tile.loop.keep_edges = true;
  long first = tile.cycle();
  tile.request(to);
  LevelSwitch result = judge(tile, first, from, to);
  tile.loop.keep_edges = false;
  tile.loop.clk_out_edges.clear();
  if (tile.run_until_locked(kLevelLimit) < 0)
    throw std::runtime_error("no lock after the switch from level " + std::to_string(from) + " to " + std::to_string(to));
  return result;
}

double mean_integral(const Loop &loop, long cycles) {
  double sum = 0.0;
  for (std::size_t k = loop.records.size() - cycles; k < loop.records.size(); ++k) sum += loop.records[k].status.integral;
  return sum / cycles;
}

// Frequency error over the next 16 cycles.
double frequency_after(Tile &tile, int fcw) {
  tile.loop.keep_edges = true;
  long first = tile.cycle();
  tile.run(kJudgedCycles + 1);
  std::vector<double> fref = reference_edges(tile.loop);
  Window measured = window(fref, tile.loop.clk_out_edges, first, first + kJudgedCycles - 1);
  tile.loop.keep_edges = false;
  tile.loop.clk_out_edges.clear();
  return (measured.frequency_hz / (fcw / tile.loop.reference_period()) - 1.0) * 100.0;
}

// Band of the last count of the gain normalisation from `first` on, or -1: the integral word held at
// 16 LSB above mid code with seven loads for 256 cycles, which the closed loop never does.
int gain_count_band(const Loop &loop, long first) {
  long run = 0;
  int band = -1;
  for (std::size_t k = first; k < loop.records.size(); ++k) {
    const RingCodes &codes = loop.records[k].codes;
    run = (codes.wint == kMidCode + 16 && codes.loads == 7) ? run + 1 : 0;
    if (run >= 256) band = codes.band;
  }
  return band;
}

void special_cases(const Parameters &parameters, Tile &tile, int level, double drift, double step,
                   LevelSwitching &result) {
  // Second request in the acquisition gear of the first change
  tile.run(kLevelSettle);
  tile.request(0);
  level = 0;
  tile.loop.keep_edges = true;
  long second = tile.cycle();
  tile.core.request_level(3, true);
  long waited = 0;
  while (!tile.status().level_ack) {
    if (++waited > 64) throw std::runtime_error("a request during a level change was never acknowledged");
    tile.run(1);
  }
  tile.core.request_level(3, false);
  result.during_change_ack_cycles = waited;
  result.during_change = judge(tile, second, level, 3);
  tile.loop.keep_edges = false;
  tile.loop.clk_out_edges.clear();
  if (tile.run_until_locked(kLevelLimit) < 0) throw std::runtime_error("no lock after a request during a change");
  level = 3;

  // Level without stored codes: a configuration write clears them
  tile.run(kLevelSettle);
  tile.configure(2, kLevelFcws[2]);
  long first = tile.cycle();
  tile.request(2);
  if (tile.run_until_locked(kLevelLimit) < 0) throw std::runtime_error("a level without codes never locked");
  result.uncalibrated_lock_cycles = tile.cycle() - first;
  result.uncalibrated_frequency_pct = frequency_after(tile, kLevelFcws[2]);
  level = 2;

  // Drift of the ring at level 6, then level 7 at the same FCW with its codes from before the drift,
  // level 6 again from its written-back word, and level 1 at FCW 7, also from before the drift
  tile.run(kLevelSettle);
  switch_level(tile, level, 6);
  tile.run(1000);
  double before = mean_integral(tile.loop, 64);
  constexpr long kRamp = 3000;
  for (long k = 1; k <= kRamp + 1000; ++k) {
    tile.loop.dco.disturb(tile.loop.dco.now(), drift * std::min(1.0, static_cast<double>(k) / kRamp));
    tile.run(1);
    if (!tile.status().locked) throw std::runtime_error("lock lost while the ring drifted");
  }
  result.drift_word_lsb = mean_integral(tile.loop, 64) - before;
  result.drift_stale = switch_level(tile, 6, 7);
  tile.run(2000);
  result.drift_revisit = switch_level(tile, 7, 6);
  tile.run(2000);
  result.drift_other = switch_level(tile, 6, 1);

  // Ring step at a level change
  // This case ends the run, so a level that never locks again is reported rather than thrown. A band
  // that the parameters measure at mid code alone is held flat, and its gain count must then fail.
  tile.run(kLevelSettle);
  first = tile.cycle();
  tile.loop.dco.disturb(tile.loop.dco.now(), drift + step);
  tile.request(0);
  long taken = tile.run_until_locked(kLevelLimit);
  result.lost_band = gain_count_band(tile.loop, first);
  result.lost_recalibrated = result.lost_band >= 0;
  result.lost_band_tuned = result.lost_recalibrated && parameters.bands[result.lost_band].size() > 1;
  result.lost_cal_fail = tile.status().cal_fail;
  result.lost_locked = taken >= 0;
  if (!result.lost_locked) return;
  result.lost_lock_cycles = tile.cycle() - first;
  result.lost_frequency_pct = frequency_after(tile, kLevelFcws[0]);
}

}  // namespace

LevelSwitching level_switching(const Parameters &parameters, int starts, double drift, double step) {
  if (!Core::has_levels()) throw std::runtime_error("the core has no level registers, so no level switching");
  if (starts < 1) throw std::invalid_argument("need at least one start");
  LevelSwitching result;
  result.starts = starts;
  for (int start = 0; start < starts; ++start) {
    ColdTile tile(parameters, kLevelFcws[0], 18.0 * start / starts);
    if (tile.run_until_locked(kColdStartLimit) < 0) throw std::runtime_error("no lock at level 0");
    for (int level = 1; level < kLevels; ++level) tile.configure(level, kLevelFcws[level]);
    for (int level = 1; level < kLevels; ++level) {
      tile.request(level);
      if (tile.run_until_locked(kLevelLimit) < 0) throw std::runtime_error("no lock at level " + std::to_string(level));
      tile.run(kLevelSettle);
    }

    // The wait before each request steps through four lengths, so that the switches read the new
    // level's slow cycle at different points.
    std::vector<int> walk = pair_walk(kLevels, kLevels - 1);
    for (std::size_t k = 1; k < walk.size(); ++k) {
      tile.run(kLevelStagger * static_cast<long>((k + start) % 4));
      result.switches.push_back(switch_level(tile, walk[k - 1], walk[k]));
      tile.run(kLevelSettle);
    }
    if (start == 0) special_cases(parameters, tile, walk.back(), drift, step, result);
  }

  // The relock rows take every judged switch, the special cases' too.
  std::vector<LevelSwitch> judged = result.switches;
  judged.insert(judged.end(), {result.during_change, result.drift_stale, result.drift_revisit, result.drift_other});
  for (const LevelSwitch &item : judged) {
    if (std::fabs(item.frequency_error_pct) >= std::fabs(result.worst_frequency.frequency_error_pct)) result.worst_frequency = item;
    if (std::fabs(item.phase_error_ps) >= std::fabs(result.worst_phase.phase_error_ps)) result.worst_phase = item;
    if (item.settle_s >= result.slowest.settle_s) result.slowest = item;
  }
  return result;
}

// SWITCH TRACE

std::vector<TracePoint> switch_trace(const Parameters &parameters, int from, int to, long before, long after) {
  if (!Core::has_levels()) throw std::runtime_error("the core has no level registers, so no switch trace");
  if (before < 1 || after < 1) throw std::invalid_argument("need cycles before and after the request");
  ColdTile tile(parameters, from, 0.0);
  if (tile.run_until_locked(kColdStartLimit) < 0) throw std::runtime_error("no lock at the first level");
  tile.configure(1, to);
  tile.request(1);
  if (tile.run_until_locked(kLevelLimit) < 0) throw std::runtime_error("no lock at the second level");
  tile.run(2000);
  tile.request(0);
  if (tile.run_until_locked(kLevelLimit) < 0) throw std::runtime_error("no lock back at the first level");
  tile.run(2000);

  tile.loop.keep_edges = true;
  tile.run(before);
  long first = tile.cycle();
  tile.request(1);
  tile.run(first + after + 2 - tile.cycle());

  std::vector<double> fref = reference_edges(tile.loop);
  const auto &edges = tile.loop.clk_out_edges;
  std::vector<TracePoint> trace;
  for (long k = first - before; k < first + after; ++k) {
    auto begin = std::lower_bound(edges.begin(), edges.end(), fref[k]);
    auto end = std::lower_bound(edges.begin(), edges.end(), fref[k + 1]);
    if (end - begin < 2 || end == edges.end()) throw std::runtime_error("too few clk_out rises in a reference cycle");
    TracePoint point;
    point.time_s = fref[k] - fref[first];
    double period = (*(end - 1) - *begin) / static_cast<double>(end - begin - 1);
    point.frequency_hz = 1.0 / period;
    double offset = *begin - fref[k];
    if (offset > 0.5 * period) offset -= period;
    point.phase_s = offset;
    point.phase_error_steps = tile.loop.records[k].status.phase_error;
    point.integral = tile.loop.records[k].status.integral;
    trace.push_back(point);
  }
  return trace;
}

}  // namespace caiven
