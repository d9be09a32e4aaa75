#include "analysis.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace caiven {

std::complex<double> tone(const std::vector<double> &x, double cycles_per_sample) {
  if (x.empty()) throw std::invalid_argument("no samples");
  double mean = 0.0;
  for (double value : x) mean += value;
  mean /= x.size();
  std::complex<double> sum = 0.0;
  for (std::size_t k = 0; k < x.size(); ++k)
    sum += (x[k] - mean) * std::polar(1.0, -2.0 * M_PI * cycles_per_sample * k);
  return 2.0 * sum / static_cast<double>(x.size());
}

std::complex<double> closed_loop(double hz, double reference_hz, double a, double r, int latency) {
  std::complex<double> delay = std::polar(1.0, -2.0 * M_PI * hz / reference_hz);
  std::complex<double> filter = a + r / (1.0 - delay);
  std::complex<double> loop = filter * std::pow(delay, latency + 1) / (1.0 - delay);
  return loop / (1.0 + loop);
}

Response response(const std::vector<double> &hz, const std::vector<double> &gain_db) {
  if (hz.size() != gain_db.size() || hz.size() < 2) throw std::invalid_argument("need matching points");
  for (std::size_t k = 1; k < hz.size(); ++k)
    if (!(hz[k] > hz[k - 1])) throw std::invalid_argument("frequencies must rise");
  Response result;
  result.peaking_db = std::max(0.0, *std::max_element(gain_db.begin(), gain_db.end()));
  const double corner = -10.0 * std::log10(2.0);
  for (std::size_t k = 1; k < hz.size(); ++k) {
    if (gain_db[k] < corner && gain_db[k - 1] >= corner) {
      double share = (gain_db[k - 1] - corner) / (gain_db[k - 1] - gain_db[k]);
      result.bandwidth_hz = hz[k - 1] + share * (hz[k] - hz[k - 1]);
      return result;
    }
  }
  throw std::runtime_error("the gain never falls through -3 dB in the swept range");
}

double wrapped_difference(double a, double b, double period) {
  if (!(period > 0.0)) throw std::invalid_argument("the period must be positive");
  double difference = std::fmod(a - b, period);
  if (difference >= 0.5 * period) difference -= period;
  if (difference < -0.5 * period) difference += period;
  return difference;
}

WrappedMean wrapped_mean(const std::vector<double> &phase, double period) {
  if (phase.empty()) throw std::invalid_argument("no phases to average");
  if (!(period > 0.0)) throw std::invalid_argument("the period must be positive");
  double sum = 0.0;
  for (double value : phase) sum += wrapped_difference(value, phase.front(), period);
  WrappedMean result;
  result.mean = wrapped_difference(phase.front() + sum / phase.size(), 0.0, period);
  for (double value : phase) {
    double deviation = wrapped_difference(value, result.mean, period);
    result.rms += deviation * deviation / phase.size();
  }
  result.rms = std::sqrt(result.rms);
  return result;
}

}  // namespace caiven
