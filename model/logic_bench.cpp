#include <cmath>
#include <cstdio>
#include <ctime>
#include <functional>
#include <string>

#include "experiments.hpp"

using namespace caiven;

namespace {

// The loop closes around typed-in nominal figures (tuning from the band plan at tt, decision instants
// from the sampler and retime benches at tt), because the logic's behaviour is judged here, not a corner.
const Parameters &nominal() {
  static const Parameters parameters = nominal_parameters();
  return parameters;
}

int passed = 0;
int failed = 0;

std::string text(const char *pattern, double x = 0.0, double y = 0.0, double z = 0.0) {
  char buffer[256];
  std::snprintf(buffer, sizeof buffer, pattern, x, y, z);
  return buffer;
}

void check(bool good, const std::string &name, const std::string &detail) {
  (good ? passed : failed)++;
  std::printf("%s %s: %s\n", good ? "PASS" : "FAIL", name.c_str(), detail.c_str());
}

// A case that throws, for a missing core feature too, is a failed case.
void run_case(const std::string &name, const std::function<void()> &body) {
  try {
    body();
  } catch (const std::exception &error) {
    check(false, name, std::string("could not run: ") + error.what());
  }
}

double steps_of(double seconds, int fcw) { return seconds * fcw * nominal().reference_hz * 18.0; }

// clk_out against fref_s over the last cycles of a run.
Window output(Tile &tile, long cycles) {
  std::vector<double> fref;
  for (const CycleRecord &record : tile.loop.records) fref.push_back(record.fref);
  return window(fref, tile.loop.clk_out_edges, fref.size() - cycles, fref.size() - 2);
}

// COLD START
// Reset to lock through band search, both gain calibrations and phase alignment, then clk_out at
// FCW x f_ref within 0.1% and on fref_s within one TDC step.
void cold_start_case(int fcw, double phase_steps) {
  std::string name = text("cold start at FCW %.0f, ring starting %.1f steps from fref_s", fcw, phase_steps);
  run_case(name, [&] {
    ColdTile tile(nominal(), fcw, phase_steps);
    long cycles = tile.run_until_locked(kColdStartLimit);
    if (cycles < 0) {
      check(false, name, cycles == -1 ? "cal_fail" : text("no lock in %.0f cycles", kColdStartLimit));
      return;
    }
    tile.loop.keep_edges = true;
    tile.run(256);
    Window last = output(tile, 128);
    double phase = steps_of(last.phase_s, fcw);
    double error = (last.frequency_hz / (fcw * nominal().reference_hz) - 1.0) * 100.0;
    check(tile.status().locked && std::fabs(phase) <= 1.0 && std::fabs(error) <= 0.1, name,
          text("locked after %.0f cycles, clk_out %+.2f steps from fref_s, ", cycles, phase) +
              text("%+.4f%% from FCW x f_ref", error));
  });
}

// CALIBRATION FAILURE
// With every band far below the target, band search finds nothing within reach and must stop in cal_fail.
void calibration_failure_case() {
  std::string name = "calibration can not succeed";
  run_case(name, [&] {
    Parameters slow = nominal();
    for (auto &points : slow.bands)
      for (auto &point : points) point.hz *= 0.3;
    ColdTile tile(slow, 12, 0.0);
    long cycles = tile.run_until_locked(kColdStartLimit);
    tile.run(64);
    Status status = tile.status();
    check(cycles == -1 && status.cal_fail && !status.locked, name,
          status.cal_fail ? "cal_fail raised, never locked" : "no cal_fail");
  });
}

// LEVEL CHANGE
// Both levels calibrated, then switches from stored codes. The first compared cycle after the change
// must show |P| within one step, and lock must return.
void level_change_case(int from, int to) {
  std::string name = text("level change FCW %.0f to %.0f from stored codes", from, to);
  run_case(name, [&] {
    ColdTile tile(nominal(), from, 0.0);
    if (tile.run_until_locked(kColdStartLimit) < 0) throw std::runtime_error("no first lock");
    tile.configure(1, to);
    tile.request(1);
    if (tile.run_until_locked(40000) < 0) throw std::runtime_error("no lock at the second level");
    tile.run(500);
    tile.request(0);
    if (tile.run_until_locked(4000) < 0) throw std::runtime_error("no lock back at the first level");
    tile.run(500);

    long start = tile.cycle();
    int old_band = tile.loop.records.back().codes.band;
    tile.request(1);
    tile.run(16);

    // The loop ignores the code latency plus one cycle after the new codes leave, then compares again.
    double first = 0.0;
    bool found = false;
    for (std::size_t k = start; k + kLatency + 1 < tile.loop.records.size() && !found; ++k) {
      if (tile.loop.records[k].codes.band != old_band) {
        found = true;
        first = tile.loop.records[k + kLatency + 1].status.phase_error;
      }
    }
    long cycles = tile.run_until_locked(500);
    check(found && std::fabs(first) <= 1.0 && cycles >= 0, name,
          found ? text("first |P| %.2f steps, locked %.0f cycles later", std::fabs(first), cycles)
                : "the band never changed");
  });
}

// LOSS AND RECOVERY OF LOCK
// A 2% frequency step from outside the loop (as a supply step) must drop locked, and the loop must
// lock again on its own.
void loss_of_lock_case() {
  std::string name = "loss of lock and recovery";
  run_case(name, [&] {
    Session tile(nominal(), settled_start(nominal(), 12), 0.0);
    if (tile.run_until_locked(4000) < 0) throw std::runtime_error("no first lock");
    tile.run(200);
    tile.loop.dco.disturb(tile.loop.dco.now(), 0.02);
    bool lost = false;
    for (int k = 0; k < 64 && !lost; ++k) {
      tile.run(1);
      lost = !tile.status().locked;
    }
    long cycles = lost ? tile.run_until_locked(20000) : -2;
    check(lost && cycles >= 0, name,
          lost ? (cycles >= 0 ? text("lock lost, regained after %.0f cycles", cycles) : "never regained") : "lock never lost");
  });
}

// FREQUENCY OFFSET
// A small constant offset must end in the integral word, with no standing phase error.
void offset_case(double fraction) {
  std::string name = text("integral path takes a %+.3f%% offset", fraction * 100);
  run_case(name, [&] {
    Session tile(nominal(), settled_start(nominal(), 12), 0.0);
    if (tile.run_until_locked(4000) < 0) throw std::runtime_error("no first lock");
    tile.loop.dco.disturb(tile.loop.dco.now(), fraction);
    tile.run(3000);
    double sum = 0.0;
    bool held = true;
    for (int k = 0; k < 1024; ++k) {
      tile.run(1);
      sum += tile.status().phase_error;
      held = held && tile.status().locked;
    }
    double mean = sum / 1024;
    check(std::fabs(mean) < 0.25 && held, name, text("mean P %+.3f steps", mean) + (held ? ", locked" : ", lock lost"));
  });
}

// INVALID WORD
// One sampler word that is none of the 18 states, in lock, must not move the output by a cycle.
void invalid_word_case() {
  std::string name = "one invalid TDC word in lock";
  run_case(name, [&] {
    Session tile(nominal(), settled_start(nominal(), 12), 0.0);
    tile.run(3000);
    if (!tile.status().locked) throw std::runtime_error("not locked before the invalid word");
    long bad = tile.cycle() + 10;
    tile.loop.sampled = [bad](long cycle, unsigned state) { return cycle == bad ? 0x000u : state; };
    double worst = 0.0;
    bool held = true;
    for (int k = 0; k < 100; ++k) {
      tile.run(1);
      worst = std::max(worst, std::fabs(tile.status().phase_error));
      held = held && tile.status().locked;
    }
    check(worst < 4.0, name, text("worst |P| %.2f steps afterwards", worst) + (held ? ", lock held" : ", lock dropped"));
  });
}

// START PHASE
// Starts over one DCO period, which puts the lock point and the way to it at every place against the
// count's step.
void start_phase_case(int fcw) {
  std::string name = text("start phase sweep at FCW %.0f", fcw);
  run_case(name, [&] {
    Sweep result = sweep_start_phase(nominal(), fcw, 72, 600);
    check(result.failures == 0, name,
          text("%.0f of %.0f starts failed, worst |P| in lock %.2f steps", result.failures, result.points, result.worst_steps));
  });
}


// WATCHDOG
// A sampler stuck at one word after lock, and a reference that jumps by 5 TDC steps every 10 cycles,
// so that the level never locks. Each must end in cal_fail with the ring held within the sequencer's
// bounds, a level request must then be acknowledged, and once the fault has gone the requested level
// must lock.
void watchdog_case(bool stuck_sampler) {
  std::string name = stuck_sampler ? "stuck sampler after lock ends in cal_fail and a request is served"
                                   : "a level that never locks ends in cal_fail and a request is served";
  run_case(name, [&] {
    constexpr long kWaitLimit = 1024;
    constexpr long kRetries = 3;
    constexpr long kCalibration = 20 * 300;
    ColdTile tile(nominal(), 12, 0.0);
    tile.configure(1, 6);
    bool faulty = true;
    if (stuck_sampler) {
      if (tile.run_until_locked(kColdStartLimit) < 0) throw std::runtime_error("no first lock");
      tile.run(200);
      tile.loop.sampled = [&faulty](long, unsigned state) { return faulty ? 0x000u : state; };
    } else {
      double jump = 5.0 / (18.0 * 12.0 * nominal().reference_hz);
      tile.loop.reference_offset = [&faulty, jump](long cycle) { return faulty && (cycle / 10) % 2 ? jump : 0.0; };
    }

    long start = tile.cycle();
    long limit = stuck_sampler ? kWaitLimit + kCalibration : kBiasWaitCycles + (kRetries + 1) * (kCalibration + 2048);
    bool locked = false;
    while (!tile.status().cal_fail && tile.cycle() - start < limit) {
      tile.run(1);
      locked = locked || (!stuck_sampler && tile.status().locked);
    }
    long failed_after = tile.cycle() - start;
    bool failed = tile.status().cal_fail && !locked && !tile.loop.records.back().codes.running;
    if (!failed) {
      check(false, name, text("no cal_fail within %.0f cycles", limit) + (locked ? ", locked" : ""));
      return;
    }
    tile.request(1);
    faulty = false;
    long cycles = tile.run_until_locked(kColdStartLimit);
    check(cycles >= 0 && tile.status().locked, name,
          text("cal_fail %.0f cycles after the fault, request acknowledged, ", failed_after) +
              (cycles >= 0 ? text("FCW 6 locked %.0f cycles later", cycles) : "the requested level never locked"));
  });
}

}  // namespace

int main() {
  std::clock_t begin = std::clock();
  std::setvbuf(stdout, nullptr, _IOLBF, 0);
  for (int fcw : {6, 12}) cold_start_case(fcw, 0.0);
  // fref_s beside a DCO edge while band search counts
  for (double phase : {-0.5, 0.5, 17.5}) cold_start_case(12, phase);
  calibration_failure_case();
  watchdog_case(true);
  watchdog_case(false);
  level_change_case(6, 12);
  level_change_case(12, 6);
  loss_of_lock_case();
  offset_case(0.0001);
  offset_case(-0.002);
  invalid_word_case();
  start_phase_case(6);
  start_phase_case(12);
  std::printf("failures = %d\n", failed);
  std::printf("checks = %d\n", passed + failed);
  std::fprintf(stderr, "# caiven_logic_bench: %.2f s CPU\n", double(std::clock() - begin) / CLOCKS_PER_SEC);
  return 0;
}
