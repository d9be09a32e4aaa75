#pragma once

#include <memory>

#include "dco.hpp"

namespace caiven {

// Start from given codes through the override group.
struct StartState {
  int band = 16;
  double integral = 64.0;            // I with its fraction, LSB
  double gain_integral = 1.0;        // g_I
  double gain_proportional = 1.0;    // g_P
  int range = 0;                     // 0, 1, 2 for x1, x3, x9
  int fcw = 12;
  double phase_offset = 0.0;         // TDC steps
  bool tracking = true;              // tracking gear with the lock count full
  double reference_fraction = 0.0;   // R_R fraction, steps
};

struct Status {
  bool locked = false;
  bool cal_fail = false;
  bool fcw_error = false;
  bool rail = false;
  bool clamp = false;
  bool bubble = false;
  bool level_ack = false;
  double integral = 0.0;             // LSB
  double phase_error = 0.0;          // TDC steps
};

// The Verilated caiven_core. This is the one place that names its ports.
class Core {
 public:
  Core();
  ~Core();
  Core(const Core &) = delete;
  Core &operator=(const Core &) = delete;

  static bool has_sequencer();
  static bool has_levels();
  static bool ring_range();      // range drives the ring's unit size, and g_P is a gain of its own

  void override_start(const StartState &start);
  void write_level(int level, int fcw);
  void end_write();
  void request_level(int level, bool request);

  void set_reset(bool asserted);
  void set_samples(unsigned state, unsigned count, bool align);
  void set_clock(bool level);

  RingCodes codes(const Parameters &parameters) const;
  Status status() const;

 private:
  struct Model;
  std::unique_ptr<Model> model_;
};

}  // namespace caiven
