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
  override_start(StartState{});
}

Core::~Core() { model_->core.final(); }

// This core starts from its presets after every reset, with no sequencer and no level registers.
bool Core::has_sequencer() { return false; }
bool Core::has_levels() { return false; }
bool Core::ring_range() { return false; }

void Core::override_start(const StartState &start) {
  Vcaiven_core &core = model_->core;
  if (start.gain_integral != start.gain_proportional)
    throw std::runtime_error("this core has one gain for both paths");
  core.band = start.band;
  core.integral_preset = static_cast<unsigned>(std::lround(start.integral * 4096.0));
  core.gain = static_cast<unsigned>(std::lround(start.gain_integral * 64.0));
  core.range = start.range;
  core.fcw = start.fcw;
  core.phase_offset = static_cast<unsigned>(std::lround(start.phase_offset * 16.0)) & 0x3ff;
  core.eval();
}

void Core::write_level(int, int) { throw std::runtime_error("this core has no level registers"); }
void Core::end_write() {}
void Core::request_level(int, bool) { throw std::runtime_error("this core has no level registers"); }

void Core::set_reset(bool asserted) {
  model_->core.rst_n = asserted ? 0 : 1;
  model_->core.eval();
}

void Core::set_samples(unsigned state, unsigned count, bool) {
  model_->core.state = state & 0x1ff;
  model_->core.count = count & 0x1f;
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
  codes.range = 0;   // the range is a digital gain in this core
  codes.running = core.ring_en;
  codes.bypass = !core.ring_en;
  if (core.wmain != 127 - core.wint) throw std::logic_error("wmain is not the complement of wint");
  return codes;
}

Status Core::status() const {
  const Vcaiven_core &core = model_->core;
  Status status;
  status.locked = core.locked;
  status.fcw_error = core.fcw_error;
  status.rail = core.rail;
  status.clamp = core.clamp;
  status.bubble = core.bubble;
  status.integral = core.integral / 4096.0;
  status.phase_error = static_cast<int16_t>(static_cast<uint16_t>(core.phase_error << 2)) / 4 / 16.0;
  return status;
}

}  // namespace caiven
