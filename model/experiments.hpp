#pragma once

#include <ostream>
#include <vector>

#include "core.hpp"
#include "loop.hpp"

namespace caiven {

// Design values of the core that the model needs to place a start
constexpr double kIntegralNominalHz = 2.0e6;       // K_nominal, g_I = K_nominal / K
constexpr double kUnitNominalHz = 1.0e6;           // U_nominal, g_P = U_nominal / U
constexpr double kProportionalGain = 0.072;        // a
constexpr int kLatency = 2;                        // fref_s edge to new codes, cycles
constexpr int kResetCycles = 2;
constexpr long kBiasWaitCycles = 65536;            // BIAS_WAIT_CYCLES, bypass open before band search
constexpr long kColdStartLimit = kBiasWaitCycles + 40000;   // reset to the first lock

// Band, code and trims that calibration would give for an FCW, from the block figures.
StartState settled_start(const Parameters &parameters, int fcw);

// A loop driven as the tile drives it: through reset, then configuration writes and level requests.
// clk_out is placed phase_steps TDC steps after fref_s on the first reference edge after the ring starts.
class Tile {
 public:
  Tile(const Parameters &parameters, double phase_steps);
  void run(long cycles) { loop.run(cycles); }
  void configure(int level, int fcw);
  void request(int level);                   // request and acknowledge, throws when never acknowledged
  long run_until_locked(long limit);         // cycles taken, negative on cal_fail or time-out
  Status status() const { return core.status(); }
  long cycle() const { return static_cast<long>(loop.records.size()); }
  long released_at() const { return released_at_; }

  Core core;
  Loop loop;

 protected:
  int cold_fcw_ = 0;          // written to level 0 right after reset

 private:
  long released_at_ = -1;
};

// A tile started from given codes through the override group.
class Session : public Tile {
 public:
  Session(const Parameters &parameters, const StartState &start, double phase_steps);
};

// A tile through a cold start at an FCW: reset, band search, both gain calibrations, phase alignment.
// A bias wait shorter than the core's own is what the ring sees when the bypass opens that many cycles
// before band search.
class ColdTile : public Tile {
 public:
  ColdTile(const Parameters &parameters, int fcw, double phase_steps, long bias_wait = kBiasWaitCycles);
};

struct Bandwidth {
  double bandwidth_hz = 0.0;
  double peaking_db = 0.0;
  std::vector<double> hz;
  std::vector<double> gain_db;
};
// Start phases of the cold start that the bandwidth averages, and the starts and requests of each that
// the relock takes its worst over
constexpr int kBandwidthStarts = 16;
constexpr int kRelockStarts = 16;
constexpr int kRelockRequests = 4;

// Cycles of the window for a tone: whole periods, at least four and at least 1000 cycles.
long tone_window_cycles(double hz, double reference_hz);

// Tones below 1 MHz are at least 148 ps deep (8 TDC steps at FCW 12, 4 at FCW 6): the loop follows them,
// so P stays small, and the slow cycle of the locked loop, a few ps, weighs less against a larger tone.
// 296 ps at FCW 6 raised the gain at 750 kHz by 0.46 dB at ss.
constexpr double kLowToneDepthSeconds = 8.0 / (18.0 * 12 * 250e6);
Bandwidth measure_bandwidth(const Parameters &parameters, int fcw, double depth_steps, int starts = kBandwidthStarts,
                            double low_depth_seconds = kLowToneDepthSeconds);

struct Sweep {
  int points = 0;
  int failures = 0;
  double worst_steps = 0.0;   // largest |P| over the judged cycles of every start
};
Sweep sweep_start_phase(const Parameters &parameters, int fcw, int points, long cycles);

struct ColdStart {
  bool locked = false;
  bool cal_fail = false;
  long cycles = 0;
};
ColdStart cold_start(const Parameters &parameters, int fcw, long limit, double phase_steps = 0.0);

struct Relock {
  double frequency_error_pct = 0.0;   // worst over every switch
  double phase_error_ps = 0.0;        // worst over every switch
  double phase_mean_ps = 0.0;         // mean of |phase| over every switch
};
Relock relock(const Parameters &parameters, int from, int to, long bias_wait = kBiasWaitCycles,
              int starts = kRelockStarts, int requests = kRelockRequests);

// BIAS WAIT
// A cold start with a given bias wait: the ring's own frequency change from the start of band search to
// lock, and how far the integral word then moves while the vbp filter settles.
struct BiasDrift {
  long lock_cycles = 0;              // band search to lock
  double search_drift_pct = 0.0;     // ring change from band search to lock
  double remaining_pct = 0.0;        // ring change still to come at lock
  double integral_moved_lsb = 0.0;   // mean I over 32 cycles, settle cycles after lock against at lock
};
BiasDrift bias_drift(const Parameters &parameters, int fcw, long bias_wait, long settle);

// clk_out rises against fref_s rises from a given start, with a reference phase step.
struct Edges {
  std::vector<double> fref;
  std::vector<double> clk_out;
  std::vector<double> phase_error;
};
Edges step_run(const Parameters &parameters, const StartState &start, double phase_steps,
               double step_steps, long step_cycle, long cycles);

// Mean time from each fref_s rise to the next clk_out rise, each wrapped to half a period, and the
// mean clk_out frequency, over the fref_s rises from first to last.
struct Window {
  double phase_s = 0.0;
  double frequency_hz = 0.0;
};
Window window(const std::vector<double> &fref, const std::vector<double> &clk_out, std::size_t first,
              std::size_t last);

// RELOCK FROM ITS PARTS
// The relock run of relock(), which also reads the clk_out phase of the new level before the request
// (settled at that level, 16 cycles) and P on the first compared cycle after the switch. A given
// arrival replaces the clock, switch and code delays from the request on, so that the same
// calibration and switch run once with the codes' real arrival and once with another.
struct Arrival {
  double clock_delay = 0.0;
  double switch_delay = 0.0;
  double code_delay = 0.0;
};

struct RelockParts {
  double level_phase_ps = 0.0;           // new level, settled, before the request
  double first_phase_error_steps = 0.0;  // P on the first compared cycle after the switch
  double frequency_error_pct = 0.0;
  double phase_error_ps = 0.0;
};
RelockParts relock_parts(const Parameters &parameters, int from, int to, const Arrival *arrival);

// PHASE WANDER
// After a cold start and lock, the mean and rms spread of the per-cycle time from fref_s to the next
// clk_out rise (wrapped to half a period) over the given cycles.
struct Wander {
  double mean_ps = 0.0;
  double rms_ps = 0.0;
  double largest_step_ps = 0.0;   // largest change from one cycle to the next
};
Wander phase_wander(const Parameters &parameters, int fcw, long settle, long cycles);

}  // namespace caiven

namespace caiven {

// A start from given codes run until it settles: the state that a later run can be preloaded with.
struct Settled {
  bool locked = false;           // lock flag up over the last 32 cycles
  long lock_cycle = -1;          // first cycle with the lock flag up
  long released = -1;            // cycle of the ring's release
  double integral = 0.0;         // mean I with its fraction over the last 32 cycles, LSB
  double mean_steps = 0.0;       // mean P over the last 32 cycles
  double worst_steps = 0.0;      // largest |P| over the last 32 cycles
};
Settled settle_run(const Parameters &parameters, const StartState &start, double phase_steps, long cycles);

}  // namespace caiven

namespace caiven {

// The state that the product's own cold start reaches, phase alignment included, and the override
// offset whose lock point comes nearest it from an override start at those codes.
struct AlignedStart {
  long lock_cycle = -1;          // first lock after reset
  int band = 0;
  int range = 0;
  double integral = 0.0;         // mean I over the window, LSB
  double phase_s = 0.0;          // mean time from fref_s to the next clk_out rise over the window
  double phase_rms_s = 0.0;
  double worst_steps = 0.0;      // largest |P| over the window
  double offset_steps = 0.0;     // override offset with the same lock point
  double override_phase_s = 0.0; // mean phase of the override start at that offset
  double from_guess = 0.0;       // offset less the guess, steps
};
AlignedStart aligned_start(const Parameters &parameters, int fcw, double gain_integral, double gain_proportional,
                           double offset_guess, long settle, long window_cycles);

}  // namespace caiven

namespace caiven {

// LEVEL SWITCHING
// Eight levels, every ordered pair switched from stored codes, and the special cases of a level change.
// Every switch is timed from the tile's request and judged over the 16 reference cycles that end 0.5 us
// after it.
constexpr int kLevels = 8;
constexpr int kLevelFcws[kLevels] = {6, 7, 8, 9, 10, 11, 12, 12};

struct LevelSwitch {
  int from = 0;                        // levels
  int to = 0;
  double settle_s = 0.0;               // request to the end of the first 16-cycle window within 0.1%
                                       // after which every window to 0.5 us stays within it
  double frequency_error_pct = 0.0;    // at 0.5 us, signed
  double phase_error_ps = 0.0;         // mean over the window at 0.5 us, signed
};

struct LevelSwitching {
  int starts = 0;
  std::vector<LevelSwitch> switches;   // every ordered pair from every start
  LevelSwitch worst_frequency;         // over the pairs and the judged special cases
  LevelSwitch worst_phase;
  LevelSwitch slowest;
  LevelSwitch during_change;           // judged from the second request, made in the first change's gear
  long during_change_ack_cycles = 0;   // second request to its acknowledge
  long uncalibrated_lock_cycles = 0;   // request of a level without codes to lock, through calibration
  double uncalibrated_frequency_pct = 0.0;  // over the 16 cycles after that lock
  double drift_word_lsb = 0.0;         // running word of the drifted level against its calibration
  LevelSwitch drift_stale;             // to a level at the same FCW not visited since the drift
  LevelSwitch drift_revisit;           // back to the drifted level, from its written-back word
  LevelSwitch drift_other;             // then to a level at another FCW not visited since the drift
  bool lost_recalibrated = false;      // a ring step at a change sent the level through calibration
  int lost_band = -1;                  // band of its last gain count
  bool lost_band_tuned = false;        // that band has tuning points beyond mid code
  bool lost_locked = false;            // locked again within 40,000 cycles
  bool lost_cal_fail = false;
  long lost_lock_cycles = 0;           // request to lock again, when it locked
  double lost_frequency_pct = 0.0;     // over the 16 cycles after that lock
};

// Closed walk from `first` through every ordered pair of distinct levels exactly once.
std::vector<int> pair_walk(int levels, int first);

// Time from fref[first] to the end of the first window of 16 reference cycles whose clk_out frequency is
// within `bar` of the target and after which every such window up to the one ending at fref[last] is too.
// A window at fref[last] outside the bar reads one reference period past fref[last].
double settle_time(const std::vector<double> &fref, const std::vector<double> &clk_out, std::size_t first,
                   std::size_t last, double target_hz, double bar);

// Levels 0 to 7 at kLevelFcws. The special cases run once, after the pairs of the first start.
LevelSwitching level_switching(const Parameters &parameters, int starts, double drift, double step);

// One switch traced cycle by cycle from `before` cycles before the request: time from the request,
// clk_out frequency over each reference cycle, time from fref_s to the next clk_out rise, P and I.
struct TracePoint {
  double time_s = 0.0;
  double frequency_hz = 0.0;
  double phase_s = 0.0;
  double phase_error_steps = 0.0;
  double integral = 0.0;
};
std::vector<TracePoint> switch_trace(const Parameters &parameters, int from, int to, long before, long after);

}  // namespace caiven
