#include <cmath>
#include <cstdio>
#include <ctime>
#include <map>
#include <stdexcept>
#include <string>

#include "experiments.hpp"
#include "noise.hpp"
#include "verilated.h"

using namespace caiven;

namespace {

const char *kUsage =
    "usage: caiven_model PARAMETERS COMMAND [NAME=VALUE ...]\n"
    "  PARAMETERS  a file written by the model bench, or 'nominal'\n"
    "  settled     fcw\n"
    "  bandwidth   fcw [depth=4] [low_depth_ps=148] [starts=16]\n"
    "  sweep       fcw [points=36] [cycles=600]\n"
    "  cold-start  fcw [limit=105536] [phase=0]\n"
    "  relock      from to [wait=65536]\n"
    "  bias-wait   fcw [wait=256] [settle=50000]\n"
    "  relock-parts from to [clock_delay switch_delay code_delay]\n"
    "  wander      fcw [settle=2000] [cycles=1000]\n"
    "  step        fcw [band integral gain_i gain_p range offset tracking fraction]\n"
    "              [phase=0] [step=0] [step_cycle=20] [cycles=60]\n"
    "  settle      fcw [band integral gain_i gain_p range offset] [phase=0] [cycles=160]\n"
    "  aligned     fcw gain_i gain_p [offset=0] [settle=12000] [window=256]\n"
    "  levels      [starts=16] [drift=-0.005] [step=-0.08]\n"
    "  trace       from to [before=20] [after=200]\n"
    "  jitter      fcw sources=FILE [spectrum=FILE]\n";

class Options {
 public:
  Options(int argc, char **argv, int first) {
    for (int k = first; k < argc; ++k) {
      std::string item = argv[k];
      auto equal = item.find('=');
      if (equal == std::string::npos || equal == 0) throw std::runtime_error("expected NAME=VALUE, got " + item);
      values_[item.substr(0, equal)] = item.substr(equal + 1);
    }
  }

  double number(const std::string &name, double fallback) {
    auto it = values_.find(name);
    if (it == values_.end()) return fallback;
    used_[name] = true;
    std::size_t end = 0;
    double value = std::stod(it->second, &end);
    if (end != it->second.size()) throw std::runtime_error(name + "=" + it->second + " is not a number");
    return value;
  }

  std::string text(const std::string &name, const std::string &fallback) {
    auto it = values_.find(name);
    if (it == values_.end()) return fallback;
    used_[name] = true;
    return it->second;
  }

  double required(const std::string &name) {
    if (!values_.count(name)) throw std::runtime_error(name + " is required");
    return number(name, 0.0);
  }

  void finish() const {
    for (const auto &item : values_)
      if (!used_.count(item.first)) throw std::runtime_error("unknown option " + item.first);
  }

 private:
  std::map<std::string, std::string> values_;
  std::map<std::string, bool> used_;
};

void print(const char *name, double value) {
  if (!std::isfinite(value)) throw std::runtime_error(std::string(name) + " is not finite");
  std::printf("%s = %.9g\n", name, value);
}

int fcw_of(Options &options, const char *name = "fcw") {
  double fcw = options.required(name);
  if (fcw != std::floor(fcw) || fcw < 6 || fcw > 12) throw std::runtime_error("FCW must be an integer from 6 to 12");
  return static_cast<int>(fcw);
}

void print_start(const StartState &start) {
  print("band", start.band);
  print("integral", start.integral);
  print("gain_i", start.gain_integral);
  print("gain_p", start.gain_proportional);
  print("range", start.range);
  print("fcw", start.fcw);
}

// The delays given replace the file's from the level request on.
void relock_parts_command(const Parameters &parameters, Options &options) {
  int from = fcw_of(options, "from");
  int to = fcw_of(options, "to");
  Arrival arrival;
  arrival.clock_delay = options.number("clock_delay", parameters.clock_delay);
  arrival.switch_delay = options.number("switch_delay", parameters.switch_delay);
  arrival.code_delay = options.number("code_delay", parameters.code_delay);
  options.finish();
  RelockParts result = relock_parts(parameters, from, to, &arrival);
  print("clock_delay_ps", arrival.clock_delay * 1e12);
  print("switch_delay_ps", arrival.switch_delay * 1e12);
  print("code_delay_ps", arrival.code_delay * 1e12);
  print("level_phase_ps", result.level_phase_ps);
  print("first_phase_error_steps", result.first_phase_error_steps);
  print("relock_freq_error_pct", result.frequency_error_pct);
  print("relock_phase_error_ps", result.phase_error_ps);
}

void wander_command(const Parameters &parameters, Options &options) {
  int fcw = fcw_of(options);
  long settle = static_cast<long>(options.number("settle", 2000));
  long cycles = static_cast<long>(options.number("cycles", 1000));
  options.finish();
  Wander result = phase_wander(parameters, fcw, settle, cycles);
  print("wander_mean_ps", result.mean_ps);
  print("wander_rms_ps", result.rms_ps);
  print("wander_largest_step_ps", result.largest_step_ps);
}

// A cold start with the given bias wait against one with the core's own.
void bias_wait_command(const Parameters &parameters, Options &options) {
  int fcw = fcw_of(options);
  long wait = static_cast<long>(options.number("wait", 256));
  long settle = static_cast<long>(options.number("settle", 50000));
  options.finish();
  print("vbp_step_pct", parameters.vbp_step * 100.0);
  print("vbp_time_constant_us", parameters.vbp_time_constant * 1e6);
  for (long cycles : {wait, kBiasWaitCycles}) {
    BiasDrift result = bias_drift(parameters, fcw, cycles, settle);
    std::string tag = "_" + std::to_string(cycles);
    print(("search_drift_pct" + tag).c_str(), result.search_drift_pct);
    print(("remaining_at_lock_pct" + tag).c_str(), result.remaining_pct);
    print(("integral_moved_lsb" + tag).c_str(), result.integral_moved_lsb);
    print(("lock_cycles" + tag).c_str(), result.lock_cycles);
  }
}

// The override group as given, each code defaulting to the calibration's own.
StartState given_start(const Parameters &parameters, Options &options) {
  StartState start = settled_start(parameters, fcw_of(options));
  start.band = static_cast<int>(options.number("band", start.band));
  start.integral = options.number("integral", start.integral);
  start.gain_integral = options.number("gain_i", start.gain_integral);
  start.gain_proportional = options.number("gain_p", start.gain_proportional);
  start.range = static_cast<int>(options.number("range", start.range));
  start.phase_offset = options.number("offset", start.phase_offset);
  return start;
}

void aligned_command(const Parameters &parameters, Options &options);
void levels_command(const Parameters &parameters, Options &options);
void trace_command(const Parameters &parameters, Options &options);
void jitter_command(const Parameters &parameters, Options &options);

int run(int argc, char **argv) {
  if (argc < 3) throw std::invalid_argument(kUsage);
  std::string source = argv[1];
  std::string command = argv[2];
  Parameters parameters = source == "nominal" ? nominal_parameters() : read_parameters_file(source);
  Options options(argc, argv, 3);

  if (command == "settled") {
    StartState start = settled_start(parameters, fcw_of(options));
    options.finish();
    print_start(start);
  } else if (command == "bandwidth") {
    int fcw = fcw_of(options);
    double depth = options.number("depth", 4.0);
    int starts = static_cast<int>(options.number("starts", kBandwidthStarts));
    double low_depth = options.number("low_depth_ps", kLowToneDepthSeconds * 1e12) * 1e-12;
    options.finish();
    Bandwidth result = measure_bandwidth(parameters, fcw, depth, starts, low_depth);
    for (std::size_t k = 0; k < result.hz.size(); ++k)
      std::fprintf(stderr, "# %.4f MHz %+.3f dB\n", result.hz[k] / 1e6, result.gain_db[k]);
    print("bandwidth_mhz", result.bandwidth_hz / 1e6);
    print("peaking_db", result.peaking_db);
  } else if (command == "sweep") {
    int fcw = fcw_of(options);
    int points = static_cast<int>(options.number("points", 36));
    long cycles = static_cast<long>(options.number("cycles", 600));
    options.finish();
    Sweep result = sweep_start_phase(parameters, fcw, points, cycles);
    print("start_phase_points", result.points);
    print("start_phase_failures", result.failures);
    print("start_phase_worst_steps", result.worst_steps);
  } else if (command == "cold-start") {
    int fcw = fcw_of(options);
    long limit = static_cast<long>(options.number("limit", kColdStartLimit));
    double phase = options.number("phase", 0.0);
    options.finish();
    ColdStart result = cold_start(parameters, fcw, limit, phase);
    print("locked", result.locked);
    print("cal_fail", result.cal_fail);
    print("cycles", result.cycles);
  } else if (command == "relock") {
    int from = fcw_of(options, "from");
    int to = fcw_of(options, "to");
    long wait = static_cast<long>(options.number("wait", kBiasWaitCycles));
    int starts = static_cast<int>(options.number("starts", kRelockStarts));
    int requests = static_cast<int>(options.number("requests", kRelockRequests));
    options.finish();
    Relock result = relock(parameters, from, to, wait, starts, requests);
    print("relock_freq_error_pct", result.frequency_error_pct);
    print("relock_phase_error_ps", result.phase_error_ps);
    print("relock_phase_mean_ps", result.phase_mean_ps);
  } else if (command == "bias-wait") {
    bias_wait_command(parameters, options);
  } else if (command == "relock-parts") {
    relock_parts_command(parameters, options);
  } else if (command == "wander") {
    wander_command(parameters, options);
  } else if (command == "step") {
    StartState start = given_start(parameters, options);
    start.tracking = options.number("tracking", 1) != 0.0;
    start.reference_fraction = options.number("fraction", 0.0);
    double phase = options.number("phase", 0.0);
    double step = options.number("step", 0.0);
    long step_cycle = static_cast<long>(options.number("step_cycle", 20));
    long cycles = static_cast<long>(options.number("cycles", 60));
    options.finish();
    Edges edges = step_run(parameters, start, phase, step, step_cycle, cycles);
    std::printf("edge,time_s,phase_error_steps\n");
    for (std::size_t k = 0; k < edges.fref.size(); ++k)
      std::printf("fref_s,%.6e,%.4f\n", edges.fref[k], edges.phase_error[k]);
    for (double time : edges.clk_out) std::printf("clk_out,%.6e,\n", time);
  } else if (command == "settle") {
    StartState start = given_start(parameters, options);
    start.tracking = false;
    double phase = options.number("phase", 0.0);
    long cycles = static_cast<long>(options.number("cycles", 160));
    options.finish();
    Settled result = settle_run(parameters, start, phase, cycles);
    print("locked", result.locked);
    print("lock_cycle", result.lock_cycle);
    print("released_cycle", result.released);
    print("integral", result.integral);
    print("mean_phase_steps", result.mean_steps);
    print("worst_phase_steps", result.worst_steps);
  } else if (command == "aligned") {
    aligned_command(parameters, options);
  } else if (command == "levels") {
    levels_command(parameters, options);
  } else if (command == "trace") {
    trace_command(parameters, options);
  } else if (command == "jitter") {
    jitter_command(parameters, options);
  } else {
    throw std::invalid_argument("unknown command " + command + "\n" + kUsage);
  }
  return 0;
}

}  // namespace

int main(int argc, char **argv) {
  std::clock_t begin = std::clock();
  int status = 0;
  try {
    status = run(argc, argv);
  } catch (const std::exception &error) {
    std::fprintf(stderr, "error: %s\n", error.what());
    status = 1;
  }
  std::fprintf(stderr, "# caiven_model: %.2f s CPU\n", double(std::clock() - begin) / CLOCKS_PER_SEC);
  return status;
}

namespace {

// Alignment settles within 48 trials of 191 cycles, so the default settling covers it.
void aligned_command(const Parameters &parameters, Options &options) {
  int fcw = fcw_of(options);
  double gain_integral = options.required("gain_i");
  double gain_proportional = options.required("gain_p");
  double offset = options.number("offset", 0.0);
  long settle = static_cast<long>(options.number("settle", 12000));
  long window = static_cast<long>(options.number("window", 256));
  options.finish();
  AlignedStart result = aligned_start(parameters, fcw, gain_integral, gain_proportional, offset, settle, window);
  print("lock_cycle", result.lock_cycle);
  print("band", result.band);
  print("range", result.range);
  print("integral", result.integral);
  print("phase_ps", result.phase_s * 1e12);
  print("phase_rms_ps", result.phase_rms_s * 1e12);
  print("worst_phase_steps", result.worst_steps);
  print("offset_steps", result.offset_steps);
  print("override_phase_ps", result.override_phase_s * 1e12);
  print("offset_from_guess", result.from_guess);
}

}  // namespace

namespace {

void print_switch(const std::string &prefix, const LevelSwitch &item) {
  print((prefix + "_from_fcw").c_str(), kLevelFcws[item.from]);
  print((prefix + "_to_fcw").c_str(), kLevelFcws[item.to]);
  print((prefix + "_freq_error_pct").c_str(), item.frequency_error_pct);
  print((prefix + "_phase_error_ps").c_str(), item.phase_error_ps);
  print((prefix + "_settle_ns").c_str(), item.settle_s * 1e9);
}

// The worst judged switch gives the relock rows, as magnitudes. Every switch goes to stderr.
void levels_command(const Parameters &parameters, Options &options) {
  int starts = static_cast<int>(options.number("starts", 16));
  double drift = options.number("drift", -0.005);
  double step = options.number("step", -0.08);
  options.finish();
  LevelSwitching result = level_switching(parameters, starts, drift, step);
  for (const LevelSwitch &item : result.switches)
    std::fprintf(stderr, "# level %d (FCW %d) to %d (FCW %d): %+.4f%% %+.2f ps, within 0.1%% after %.1f ns\n", item.from,
                 kLevelFcws[item.from], item.to, kLevelFcws[item.to], item.frequency_error_pct, item.phase_error_ps,
                 item.settle_s * 1e9);
  print("level_switches", static_cast<double>(result.switches.size()));
  print("relock_freq_error_pct", std::fabs(result.worst_frequency.frequency_error_pct));
  print("relock_phase_error_ps", std::fabs(result.worst_phase.phase_error_ps));
  print_switch("level_worst_frequency", result.worst_frequency);
  print_switch("level_worst_phase", result.worst_phase);
  print_switch("level_slowest", result.slowest);
  print("level_during_change_ack_cycles", result.during_change_ack_cycles);
  print_switch("level_during_change", result.during_change);
  print("level_uncalibrated_lock_us", result.uncalibrated_lock_cycles / parameters.reference_hz * 1e6);
  print("level_uncalibrated_freq_error_pct", result.uncalibrated_frequency_pct);
  print("level_drift_word_lsb", result.drift_word_lsb);
  print_switch("level_drift_stale", result.drift_stale);
  print_switch("level_drift_revisit", result.drift_revisit);
  print_switch("level_drift_other", result.drift_other);
  print("level_lost_recalibrated", result.lost_recalibrated ? 1 : 0);
  print("level_lost_band", result.lost_band);
  print("level_lost_band_tuned", result.lost_band_tuned ? 1 : 0);
  print("level_lost_locked", result.lost_locked ? 1 : 0);
  print("level_lost_cal_fail", result.lost_cal_fail ? 1 : 0);
  if (!result.lost_locked) return;
  print("level_lost_lock_us", result.lost_lock_cycles / parameters.reference_hz * 1e6);
  print("level_lost_freq_error_pct", result.lost_frequency_pct);
}

void trace_command(const Parameters &parameters, Options &options) {
  int from = fcw_of(options, "from");
  int to = fcw_of(options, "to");
  long before = static_cast<long>(options.number("before", 20));
  long after = static_cast<long>(options.number("after", 200));
  options.finish();
  std::vector<TracePoint> trace = switch_trace(parameters, from, to, before, after);
  std::printf("time_s,frequency_hz,phase_s,phase_error_steps,integral\n");
  for (const TracePoint &point : trace)
    std::printf("%.6e,%.9e,%.6e,%.4f,%.5f\n", point.time_s, point.frequency_hz, point.phase_s, point.phase_error_steps,
                point.integral);
}

// Excess delay spectra by source, as dBc/Hz of single-sideband phase noise, for the plot.
void jitter_command(const Parameters &parameters, Options &options) {
  int fcw = fcw_of(options);
  std::string path = options.text("sources", "");
  std::string spectrum = options.text("spectrum", "");
  options.finish();
  if (path.empty()) throw std::runtime_error("sources=FILE is required");
  NoiseSources sources = read_noise_sources_file(path);
  double carrier = fcw * parameters.reference_hz;

  // Lock point: n0 phase at the fref_s rise, from the time to the next clk_out rise after a cold start
  Wander held = phase_wander(parameters, fcw, 2000, 1000);
  double lock_phase = (parameters.buffer_delay - held.mean_ps * 1e-12) * carrier;
  lock_phase -= std::floor(lock_phase);
  PhaseNoise result = phase_noise(parameters, sources, fcw, lock_phase);
  if (!spectrum.empty()) {
    FILE *stream = std::fopen(spectrum.c_str(), "w");
    if (!stream) throw std::runtime_error("can not write " + spectrum);
    std::fprintf(stream, "hz");
    for (const auto &item : result.spectra) std::fprintf(stream, ",%s", item.first.c_str());
    std::fprintf(stream, "\n");
    for (std::size_t k = 0; k < result.hz.size(); k += 10) {
      std::fprintf(stream, "%.6g", result.hz[k]);
      for (const auto &item : result.spectra) {
        double phase = std::pow(2.0 * M_PI * carrier, 2) * item.second[k] / 2.0;
        std::fprintf(stream, ",%.3f", 10.0 * std::log10(std::max(phase, 1e-30)));
      }
      std::fprintf(stream, "\n");
    }
    std::fclose(stream);
  }
  for (const auto &item : result.jitter_s) print(("jitter_" + item.first + "_ps").c_str(), item.second * 1e12);
  print("jitter_tdc_lock_phase", lock_phase);
  print("jitter_tdc_lock_step_ps", result.tdc_lock_step_s * 1e12);
  print("jitter_tdc_widest_step_ps", result.tdc_widest_step_s * 1e12);
  print("jitter_tdc_narrowest_step_ps", result.tdc_narrowest_step_s * 1e12);
  print("jitter_tdc_uniform_rms_ps", result.tdc_uniform_s * 1e12);
  print("jitter_tdc_sample_rms_ps", result.tdc_rms_s * 1e12);
  print("unit_mhz", result.unit_hz / 1e6);
  print("integral_lsb_mhz", result.integral_lsb_hz / 1e6);
  print("supply_ppm_per_mv", sources.supply_hz_per_v / sources.carrier_hz * 1e6 * 1e-3);
  print("jitter_without_flicker_ps", result.without_flicker_s * 1e12);
  print("jitter_ps", result.total_s * 1e12);
}

}  // namespace
