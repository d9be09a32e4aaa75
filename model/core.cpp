#include "core.hpp"

#include <bitset>
#include <cmath>
#include <stdexcept>

#include "Vcaiven_core.h"
#include "verilated.h"

namespace caiven {

struct Core::Model {
  VerilatedContext context;
  Vcaiven_core core{&context};
};

Core::Core() : model_(std::make_unique<Model>()) {
  Vcaiven_core &core = model_->core;
  core.clk_ref = 0;
  core.rst_n = 0;
  core.state = 0;
  core.count = 0;
  core.align = 0;
  core.level_request = 0;
  core.level = 0;
  core.config_write = 0;
  core.config_level = 0;
  core.config_fcw = 6;
  core.override_enable = 0;
  core.eval();
}

Core::~Core() { model_->core.final(); }

bool Core::has_sequencer() { return true; }
bool Core::has_levels() { return true; }
bool Core::ring_range() { return true; }

// The phase offset goes in units of T_ref / 4608, which is 256 / FCW of a TDC step.
void Core::override_start(const StartState &start) {
  Vcaiven_core &core = model_->core;
  auto fixed = [](double value, double scale, double limit) {
    double code = std::round(value * scale);
    if (code < 0.0 || code > limit) throw std::out_of_range("override value out of its field");
    return static_cast<unsigned>(code);
  };
  core.override_enable = 1;
  core.override_band = fixed(start.band, 1.0, 31.0);
  core.override_integral = fixed(start.integral, 4096.0, (1 << 19) - 1);
  core.override_gain_integral = fixed(start.gain_integral, 64.0, 255.0);
  core.override_gain_proportional = fixed(start.gain_proportional, 64.0, 255.0);
  core.override_range = fixed(start.range, 1.0, 2.0);
  core.override_fcw = fixed(start.fcw, 1.0, 15.0);
  long offset = std::lround(start.phase_offset * 256.0 / start.fcw);
  if (offset < -1024 || offset > 1023) throw std::out_of_range("phase offset out of its field");
  core.override_phase_offset = static_cast<unsigned>(offset) & 0x7ff;
  core.override_tracking = start.tracking ? 1 : 0;
  core.override_reference_fraction = fixed(start.reference_fraction, 16.0, 511.0);
  core.eval();
}


void Core::write_level(int level, int fcw) {
  Vcaiven_core &core = model_->core;
  core.config_write = 1;
  core.config_level = level & 7;
  core.config_fcw = fcw & 15;
  core.eval();
}

void Core::end_write() {
  model_->core.config_write = 0;
  model_->core.eval();
}

void Core::request_level(int level, bool request) {
  model_->core.level = level & 7;
  model_->core.level_request = request ? 1 : 0;
  model_->core.eval();
}

void Core::set_reset(bool asserted) {
  model_->core.rst_n = asserted ? 0 : 1;
  model_->core.eval();
}

void Core::set_samples(unsigned state, unsigned count, bool align) {
  model_->core.state = state & 0x1ff;
  model_->core.count = count & 0x1f;
  model_->core.align = align ? 1 : 0;
}

void Core::set_clock(bool level) {
  model_->core.clk_ref = level ? 1 : 0;
  model_->core.eval();
}

RingCodes Core::codes(const Parameters &parameters) const {
  const Vcaiven_core &core = model_->core;
  RingCodes codes;
  codes.band = parameters.band_of_word(core.cap);
  codes.wint = core.wint;
  codes.loads = static_cast<int>(std::bitset<15>(core.prop).count());
  codes.range = core.range == 0 ? 0 : core.range == 1 ? 1 : 2;
  if (core.range == 2) throw std::logic_error("range 10 is not a thermometer code");
  codes.running = core.ring_en;
  codes.bypass = core.bias_bypass;
  if (core.wmain != 127 - core.wint) throw std::logic_error("wmain is not the complement of wint");
  return codes;
}

Status Core::status() const {
  const Vcaiven_core &core = model_->core;
  Status status;
  status.locked = core.locked;
  status.cal_fail = core.cal_fail;
  status.fcw_error = core.fcw_error;
  status.rail = core.rail;
  status.clamp = core.clamp;
  status.bubble = core.bubble;
  status.level_ack = core.level_ack;
  status.integral = core.integral / 4096.0;
  status.phase_error = static_cast<int16_t>(static_cast<uint16_t>(core.phase_error << 2)) / 4 / 16.0;
  return status;
}

}  // namespace caiven
