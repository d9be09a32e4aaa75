#include "waveform.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace caiven {

namespace {

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> words;
    std::istringstream stream(line);
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

bool toNumber(const std::string& word, double& number)
{
    errno = 0;
    char* end = nullptr;
    number = std::strtod(word.c_str(), &end);
    return end && *end == '\0' && end != word.c_str() && errno != ERANGE && std::isfinite(number);
}

}  // namespace

Waveform Waveform::read(const std::string& path)
{
    std::ifstream stream(path, std::ios::binary);
    if (!stream)
        throw MeasureError("cannot open " + path);
    std::ostringstream text;
    text << stream.rdbuf();
    return parse(text.str(), path);
}

Waveform Waveform::parse(const std::string& text, const std::string& source)
{
    std::vector<std::string> header;
    std::vector<std::vector<double>> columns;
    std::istringstream lines(text);
    std::string line;
    std::size_t number = 0;
    std::size_t rows = 0;

    // ROWS
    while (std::getline(lines, line)) {
        ++number;
        std::vector<std::string> words = split(line);
        if (words.empty())
            continue;
        std::vector<double> row(words.size());
        bool numeric = true;
        for (std::size_t i = 0; i < words.size(); ++i)
            numeric = numeric && toNumber(words[i], row[i]);
        if (!numeric) {
            if (rows == 0 && header.empty()) {
                header = words;
                continue;
            }
            throw MeasureError(source + ":" + std::to_string(number) + ": not a row of numbers");
        }
        if (columns.empty()) {
            if (words.size() < 2)
                throw MeasureError(source + ":" + std::to_string(number) + ": a row needs a time and a value");
            if (!header.empty() && header.size() != words.size())
                throw MeasureError(source + ": the header has " + std::to_string(header.size()) + " names for " +
                                   std::to_string(words.size()) + " columns");
            columns.resize(words.size());
        }
        if (words.size() != columns.size())
            throw MeasureError(source + ":" + std::to_string(number) + ": " + std::to_string(words.size()) +
                               " columns where the first row has " + std::to_string(columns.size()));
        if (rows > 0 && row[0] < columns[0].back())
            throw MeasureError(source + ":" + std::to_string(number) + ": time runs backwards");
        for (std::size_t i = 0; i < row.size(); ++i)
            columns[i].push_back(row[i]);
        ++rows;
    }
    if (rows < 2)
        throw MeasureError(source + ": fewer than two rows of data");

    // LAYOUT
    // Paired when every even column repeats the time. A single-scale signal equal to time
    // at every point would be read as a scale, which no real node does.
    bool paired = columns.size() >= 4 && columns.size() % 2 == 0;
    for (std::size_t c = 2; paired && c < columns.size(); c += 2)
        paired = columns[c] == columns[0];

    Waveform waveform;
    waveform.source = source;
    waveform.single = !paired;
    waveform.time = std::move(columns[0]);
    std::size_t step = paired ? 2 : 1;
    for (std::size_t c = 1; c < columns.size(); c += step) {
        waveform.values.push_back(std::move(columns[c]));
        waveform.names.push_back(header.empty() ? std::string() : header[c]);
    }
    return waveform;
}

Trace Waveform::column(const std::string& key) const
{
    std::size_t index = 0;
    bool found = false;
    char* end = nullptr;
    long position = std::strtol(key.c_str(), &end, 10);
    if (end && *end == '\0' && end != key.c_str()) {
        if (position < 1 || static_cast<std::size_t>(position) > values.size())
            throw MeasureError(source + ": no signal " + key + " (the file holds " + std::to_string(values.size()) +
                               ", counted from 1)");
        index = static_cast<std::size_t>(position - 1);
        found = true;
    }
    for (std::size_t i = 0; !found && i < names.size(); ++i) {
        if (names[i] == key) {
            index = i;
            found = true;
        }
    }
    if (!found)
        throw MeasureError(source + ": no signal named " + key);
    Trace trace;
    trace.name = names[index].empty() ? key : names[index];
    trace.time = &time;
    trace.value = &values[index];
    return trace;
}

}  // namespace caiven
