#include "loop.hpp"

#include <algorithm>
#include <cmath>

namespace caiven {

Loop::Loop(const Parameters &parameters, Core &core_)
    : dco(parameters), core(core_), parameters_(parameters) {}

double Loop::fref(long cycle) const {
  double offset = reference_offset ? reference_offset(cycle) : 0.0;
  return (cycle + 1) * reference_period() + offset;
}

void Loop::run(long cycles) {
  long stop = next_cycle_ + cycles;
  if (queue_.empty()) queue_.push({fref(next_cycle_), Kind::Reference, next_cycle_, {}});
  while (!queue_.empty()) {
    Event event = queue_.top();
    if (event.kind == Kind::Reference && event.cycle >= stop) break;
    queue_.pop();
    handle(event);
  }
}

void Loop::handle(const Event &event) {
  const double half = 0.5 * reference_period();
  switch (event.kind) {
    case Kind::Reference: {
      if (before_cycle) before_cycle(event.cycle);
      dco.advance(event.time);
      CycleRecord record;
      record.cycle = event.cycle;
      record.fref = event.time;
      record.phase = dco.phase_at(event.time);
      records.push_back(record);
      if (keep_edges) collect_edges(edges_until_, event.time);
      edges_until_ = event.time;

      next_cycle_ = event.cycle + 1;
      double clock = event.time + parameters_.clock_delay;
      queue_.push({clock, Kind::ClockRise, event.cycle, {}});
      queue_.push({clock + half, Kind::ClockFall, event.cycle, {}});
      queue_.push({fref(next_cycle_), Kind::Reference, next_cycle_, {}});
      break;
    }

    case Kind::ClockRise: {
      dco.advance(event.time);
      core.set_clock(true);
      // The capacitor switches follow the drivers at once, and the weights settle through the DACs.
      RingCodes codes = core.codes(parameters_);
      queue_.push({event.time + parameters_.switch_delay, Kind::Switches, event.cycle, codes});
      queue_.push({event.time + parameters_.code_delay, Kind::Weights, event.cycle, codes});
      if (!records.empty() && records.back().cycle == event.cycle) {
        records.back().status = core.status();
        records.back().codes = codes;
      }
      break;
    }

    // Capture
    // state and count are read on the falling clk_ref edge, long after every decision of this cycle.
    case Kind::ClockFall: {
      dco.advance(event.time);
      double edge = fref(event.cycle);
      unsigned state = sample_state(dco, parameters_, edge);
      if (sampled) state = sampled(event.cycle, state);
      core.set_samples(state, sample_count(dco, parameters_, edge), sample_align(dco, parameters_, edge));
      core.set_clock(false);
      break;
    }

    case Kind::Switches: {
      RingCodes codes = event.codes;
      codes.wint = dco.codes().wint;
      dco.apply(event.time, codes);
      break;
    }

    case Kind::Weights: {
      RingCodes codes = dco.codes();
      codes.wint = event.codes.wint;
      dco.apply(event.time, codes);
      break;
    }
  }
}

// clk_out rises where the n0 phase, one buffer delay earlier, passes an integer.
void Loop::collect_edges(double from, double to) {
  double delay = parameters_.buffer_delay;
  double start = std::max(from - delay, 0.0);
  double stop = to - delay;
  if (stop <= start) return;
  double first = std::floor(dco.phase_at(start)) + 1.0;
  double last = std::floor(dco.phase_at(stop));
  for (double n = first; n <= last; n += 1.0) {
    double low = start;
    double high = stop;
    for (int k = 0; k < 60 && high - low > 1e-16; ++k) {
      double middle = 0.5 * (low + high);
      (dco.phase_at(middle) < n ? low : high) = middle;
    }
    clk_out_edges.push_back(high + delay);
  }
}

}  // namespace caiven
