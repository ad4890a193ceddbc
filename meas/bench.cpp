// ------------------------------------------------------------------------------
// bench.cpp   Presets, snapshots and entry placement of the loop bench
// ------------------------------------------------------------------------------
#include "bench.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace meas {

// ------------------------------------------------------------------------------
// ngspice ASCII raw files
// ------------------------------------------------------------------------------

namespace {

bool starts_with(const std::string& text, const std::string& head)
{
    return text.compare(0, head.size(), head) == 0;
}

std::string trimmed(const std::string& text)
{
    size_t first = text.find_first_not_of(" \t");
    size_t last = text.find_last_not_of(" \t\r");
    return first == std::string::npos ? "" : text.substr(first, last - first + 1);
}

double number_of(const std::string& word, const std::string& where)
{
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (word.empty() || end == word.c_str() || *end != '\0' || !std::isfinite(value))
        throw MeasError(where + ": not a number: " + word);
    return value;
}

}  // namespace

Table read_raw(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasError(path + ": cannot read");

    long variables = -1, points = -1;
    std::string line;
    bool complex_data = false;
    while (std::getline(file, line)) {
        if (starts_with(line, "Flags:"))
            complex_data = line.find("complex") != std::string::npos;
        else if (starts_with(line, "No. Variables:"))
            variables = static_cast<long>(number_of(trimmed(line.substr(14)), path));
        else if (starts_with(line, "No. Points:"))
            points = static_cast<long>(number_of(trimmed(line.substr(11)), path));
        else if (starts_with(line, "Variables:"))
            break;
    }
    if (complex_data)
        throw MeasError(path + ": complex data");
    if (variables < 1 || points < 1)
        throw MeasError(path + ": no variable or point count before the variable list");

    std::vector<std::string> names;
    for (long k = 0; k < variables; ++k) {
        if (!std::getline(file, line))
            throw MeasError(path + ": the variable list ends early");
        std::istringstream words(line);
        long index = -1;
        std::string name, kind;
        if (!(words >> index >> name >> kind) || index != k)
            throw MeasError(path + ": garbled variable line: " + line);
        if (starts_with(name, "v(") && name.back() == ')')
            name = name.substr(2, name.size() - 3);
        names.push_back(name);
    }
    if (!std::getline(file, line) || !starts_with(line, "Values:"))
        throw MeasError(path + ": no Values: section (write the file with filetype=ascii)");

    std::vector<std::vector<double>> data(variables);
    std::string word;
    for (long point = 0; point < points; ++point) {
        if (!(file >> word) || number_of(word, path) != point)
            throw MeasError(path + ": point " + std::to_string(point) + " is missing or out of order");
        for (long k = 0; k < variables; ++k) {
            if (!(file >> word))
                throw MeasError(path + ": point " + std::to_string(point) + " ends early");
            data[k].push_back(number_of(word, path));
        }
    }
    if (file >> word)
        throw MeasError(path + ": data after the last point");

    Table table;
    size_t first = 0;
    if (names[0] == "time") {
        table.scale = data[0];
        first = 1;
        for (size_t i = 1; i < table.scale.size(); ++i)
            if (table.scale[i] < table.scale[i - 1])
                throw MeasError(path + ": time goes backwards");
    } else {
        for (long point = 0; point < points; ++point)
            table.scale.push_back(static_cast<double>(point));
    }
    // XSPICE bridges repeat their branch current names, which no bench reads
    for (size_t k = first; k < names.size(); ++k) {
        bool node = names[k].find_first_of("(#") == std::string::npos;
        if (!table.columns.emplace(names[k], data[k]).second && node)
            throw MeasError(path + ": node " + names[k] + " appears twice");
    }
    return table;
}

double value_at(const Table& table, const std::string& name, double t)
{
    const auto& value = table.column(name);
    const auto& time = table.scale;
    if (time.size() == 1)
        return value[0];
    if (t < time.front() || t > time.back())
        throw MeasError(name + ": " + std::to_string(t) + " s lies outside the data");

    size_t i = static_cast<size_t>(std::upper_bound(time.begin(), time.end(), t) - time.begin());
    if (i == time.size())
        return value.back();
    double t0 = time[i - 1], t1 = time[i];
    if (t1 == t0)
        return value[i];
    return value[i - 1] + (value[i] - value[i - 1]) * (t - t0) / (t1 - t0);
}

std::vector<std::string> ic_lines(const Table& table, double t,
                                  const std::vector<std::string>& prefixes)
{
    std::vector<std::string> lines;
    std::vector<bool> used(prefixes.size(), false);
    for (const auto& [name, values] : table.columns) {
        if (name.find('#') != std::string::npos || name.find('(') != std::string::npos)
            continue;
        bool wanted = false;
        for (size_t k = 0; k < prefixes.size(); ++k) {
            const std::string& prefix = prefixes[k];
            bool match = prefix.back() == '.' ? starts_with(name, prefix) : name == prefix;
            if (match) {
                wanted = true;
                used[k] = true;
            }
        }
        if (!wanted)
            continue;
        char text[256];
        std::snprintf(text, sizeof text, ".ic v(%s)=%.9g", name.c_str(), value_at(table, name, t));
        lines.push_back(text);
    }
    for (size_t k = 0; k < prefixes.size(); ++k)
        if (!used[k])
            throw MeasError("no node matches " + prefixes[k]);
    return lines;
}

// ------------------------------------------------------------------------------
// Preset from the band fits
// ------------------------------------------------------------------------------

double parabola(const double x[3], const double y[3], double at)
{
    double sum = 0;
    for (int i = 0; i < 3; ++i) {
        double term = y[i];
        for (int j = 0; j < 3; ++j)
            if (j != i)
                term *= (at - x[j]) / (x[i] - x[j]);
        sum += term;
    }
    return sum;
}

Preset choose_preset(const std::vector<FitPoint>& points, double target_mhz, double centre)
{
    std::map<int, std::vector<FitPoint>> bands;
    for (const auto& point : points) {
        if (!(point.f_mhz > 0) || !(point.current > 0))
            throw MeasError("fit point of band " + std::to_string(point.band) + " at code " +
                            std::to_string(point.code) + " did not measure");
        bands[point.band].push_back(point);
    }
    if (bands.empty())
        throw MeasError("no fit points");

    bool found = false;
    Preset best{};
    for (auto& [band, list] : bands) {
        if (list.size() != 3)
            throw MeasError("band " + std::to_string(band) + " has " + std::to_string(list.size()) +
                            " fit points, not 3");
        std::sort(list.begin(), list.end(), [](const FitPoint& a, const FitPoint& b) { return a.code < b.code; });
        if (list[0].code == list[1].code || list[1].code == list[2].code)
            throw MeasError("band " + std::to_string(band) + " repeats a code");

        double x[3] = {list[0].code, list[1].code, list[2].code};
        double y[3] = {list[0].f_mhz, list[1].f_mhz, list[2].f_mhz};
        if (!(y[0] < y[1] && y[1] < y[2]))
            throw MeasError("band " + std::to_string(band) + " does not rise with the code");
        if (target_mhz < y[0] || target_mhz > y[2])
            continue;

        double low = x[0], high = x[2];
        for (int i = 0; i < 80; ++i) {
            double middle = 0.5 * (low + high);
            (parabola(x, y, middle) < target_mhz ? low : high) = middle;
        }
        double code = 0.5 * (low + high);
        double slope = (parabola(x, y, code + 0.5) - parabola(x, y, code - 0.5));
        if (!found || std::fabs(code - centre) < std::fabs(best.code - centre)) {
            best = {band, code, slope, {list[0], list[1], list[2]}};
            found = true;
        }
    }
    if (!found)
        throw MeasError("no band reaches " + std::to_string(target_mhz) + " MHz inside its fit codes");
    if (!(best.kdac_mhz > 0))
        throw MeasError("the DAC step at the preset is not positive");
    return best;
}

Code split_code(double code)
{
    if (!(code >= 0) || code > 255.999)
        throw MeasError("code " + std::to_string(code) + " is outside 0 to 255");
    long scaled = std::lround(code * 1024);
    return {static_cast<int>(scaled / 1024), static_cast<int>(scaled % 1024)};
}

// ------------------------------------------------------------------------------
// Frequency and entry placement
// ------------------------------------------------------------------------------

double edge_frequency(const std::vector<double>& edges, double ratio)
{
    if (edges.size() < 3)
        throw MeasError("too few edges for a frequency");
    return ratio * static_cast<double>(edges.size() - 1) / (edges.back() - edges.front());
}

std::vector<double> predicted_fb(const std::vector<double>& hold_fb, double snapshot,
                                 double f_hold, double f_target)
{
    if (!(f_hold > 0) || !(f_target > 0))
        throw MeasError("frequencies must be positive");
    std::vector<double> edges;
    for (double t : hold_fb)
        if (t > snapshot)
            edges.push_back((t - snapshot) * f_hold / f_target);
    if (edges.empty())
        throw MeasError("no fb edge after the snapshot");
    return edges;
}

double ref_source_delay(const std::vector<double>& fb, double earliest, double receiver,
                        double planned_error)
{
    for (double t : fb) {
        double delay = t - planned_error - receiver;
        if (t >= earliest && delay >= 0)
            return delay;
    }
    throw MeasError("no predicted fb edge late enough to place ref");
}

double receiver_delay(const std::vector<double>& source, const std::vector<double>& received)
{
    double sum = 0;
    size_t count = 0;
    for (double t : source) {
        auto after = std::lower_bound(received.begin(), received.end(), t);
        if (after == received.end())
            break;
        double delay = *after - t;
        if (delay > 2e-9)
            throw MeasError("a source edge has no received edge within 2 ns");
        sum += delay;
        ++count;
    }
    if (count == 0)
        throw MeasError("no received reference edge");
    return sum / static_cast<double>(count);
}

// ------------------------------------------------------------------------------
// Phase-step response
// ------------------------------------------------------------------------------

StepResponse step_response(const std::vector<double>& errors, double period, size_t count)
{
    if (errors.size() < 2)
        throw MeasError("the step response needs two cycles");
    if (errors[0] == 0)
        throw MeasError("no entry error to correct");

    StepResponse response{};
    double e0 = errors[0], e1 = errors[1];
    response.right_sign = (e1 - e0) * e0 < 0 && e1 * e0 > -e0 * e0;
    response.beta = (e0 - e1) / e0;
    response.slipped = errors.size() < count + 1;
    for (size_t k = 0; k < std::min(errors.size(), count + 1); ++k)
        if (std::fabs(errors[k]) > period / 4)
            response.slipped = true;
    return response;
}

}  // namespace meas
