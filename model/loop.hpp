#pragma once

#include <functional>
#include <queue>
#include <vector>

#include "core.hpp"
#include "dco.hpp"

namespace caiven {

struct CycleRecord {
  long cycle = 0;
  double fref = 0.0;         // fref_s rise, s
  double phase = 0.0;        // n0 phase at that rise, cycles
  Status status;             // after the clk_ref rise of this cycle
  RingCodes codes;           // codes leaving the core on that rise
};

// Event loop of one loop: fref_s rises, clk_ref edges and code arrivals, with the DCO phase advanced
// from one event to the next.
class Loop {
 public:
  Loop(const Parameters &parameters, Core &core);

  std::function<double(long)> reference_offset;   // s added to fref_s rise k
  std::function<void(long)> before_cycle;          // called at each fref_s rise, before anything else
  std::function<unsigned(long, unsigned)> sampled; // may replace the sampler word of a cycle
  bool keep_edges = false;                         // collect clk_out rises

  void run(long cycles);
  double reference_period() const { return 1.0 / parameters_.reference_hz; }
  double fref(long cycle) const;

  Dco dco;
  Core &core;
  std::vector<CycleRecord> records;
  std::vector<double> clk_out_edges;

 private:
  enum class Kind { Reference, ClockRise, ClockFall, Switches, Weights };
  struct Event {
    double time;
    Kind kind;
    long cycle;
    RingCodes codes;
    bool operator>(const Event &other) const { return time > other.time; }
  };

  void handle(const Event &event);
  void collect_edges(double from, double to);

  const Parameters &parameters_;
  std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue_;
  long next_cycle_ = 0;
  double edges_until_ = 0.0;
};

}  // namespace caiven
