#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace caiven {

class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Trace {
    std::string name;
    const std::vector<double>* time = nullptr;
    const std::vector<double>* value = nullptr;
};

// One ngspice wrdata file, in either of its layouts:
// paired (time v1 time v2 ..., wr_singlescale off) or single scale (time v1 v2 ...).
class Waveform {
public:
    static Waveform read(const std::string& path);
    static Waveform parse(const std::string& text, const std::string& source);

    std::size_t signals() const { return values.size(); }
    bool singleScale() const { return single; }
    const std::vector<double>& times() const { return time; }
    std::vector<std::string> signalNames() const { return names; }

    // Key is a 1-based signal index (1 is the first vector written) or a vector name from a wr_vecnames header.
    Trace column(const std::string& key) const;

private:
    std::string source;
    bool single = true;
    std::vector<double> time;
    std::vector<std::vector<double>> values;
    std::vector<std::string> names;
};

}  // namespace caiven
