// ------------------------------------------------------------------------------
// tables.cpp   Reading, writing and interpolating the block tables
// ------------------------------------------------------------------------------

#include "tables.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <set>
#include <sstream>

namespace bhiclk {

namespace {

// ------------------------------------------------------------------------------
// Helpers
// ------------------------------------------------------------------------------

std::vector<std::string> split(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field) fields.push_back(field);
    return fields;
}

double parse_number(const std::string& text, const std::string& where) {
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || end != text.c_str() + text.size() || !std::isfinite(value))
        throw TableError(where + ": not a number: '" + text + "'");
    return value;
}

// Bracketing pair and weight, extrapolating from the end pair
struct Bracket {
    size_t low;
    size_t high;
    double weight;
};

Bracket bracket(const std::vector<double>& axis, double x) {
    if (axis.size() == 1) return {0, 0, 0.0};
    size_t high = 1;
    while (high + 1 < axis.size() && x > axis[high]) ++high;
    const size_t low = high - 1;
    return {low, high, (x - axis[low]) / (axis[high] - axis[low])};
}

double blend(double a, double b, double weight) { return a + (b - a) * weight; }

std::vector<double> sorted_unique(std::vector<double> values) {
    std::sort(values.begin(), values.end());
    values.erase(std::unique(values.begin(), values.end()), values.end());
    return values;
}

size_t index_of(const std::vector<double>& axis, double value) {
    return static_cast<size_t>(std::lower_bound(axis.begin(), axis.end(), value) - axis.begin());
}

// Piecewise-linear curve with end-slope extrapolation
double curve_at(const std::vector<std::pair<double, double>>& curve, double x) {
    if (curve.size() == 1) return curve.front().second;
    size_t high = 1;
    while (high + 1 < curve.size() && x > curve[high].first) ++high;
    const auto& a = curve[high - 1];
    const auto& b = curve[high];
    return a.second + (b.second - a.second) * (x - a.first) / (b.first - a.first);
}

}  // namespace

// ------------------------------------------------------------------------------
// File reading
// ------------------------------------------------------------------------------

Rows read_rows(const std::string& path, const std::vector<std::string>& columns) {
    std::ifstream file(path);
    if (!file) throw TableError(path + ": cannot be opened");

    Rows rows;
    bool header_seen = false;
    std::string line;
    for (int number = 1; std::getline(file, line); ++number) {
        const std::string where = path + ":" + std::to_string(number);
        const auto fields = split(line);
        if (fields.empty() || fields.front()[0] == '#') continue;

        if (!header_seen) {
            if (fields != columns) {
                std::string expected;
                for (const auto& column : columns) expected += " " + column;
                throw TableError(where + ": header must read" + expected);
            }
            header_seen = true;
            continue;
        }
        if (fields.size() != columns.size())
            throw TableError(where + ": " + std::to_string(fields.size()) + " fields, expected " +
                             std::to_string(columns.size()));
        std::vector<double> row;
        for (const auto& field : fields) row.push_back(parse_number(field, where));
        rows.push_back(row);
    }
    if (!header_seen) throw TableError(path + ": no header line");
    if (rows.empty()) throw TableError(path + ": no rows");
    return rows;
}

// ------------------------------------------------------------------------------
// Ring and DAC
// ------------------------------------------------------------------------------
// ln f is interpolated in ln Ictl, and the two temperatures are blended in ln f.

namespace {

const std::vector<RingTable::Point>& band_points(const RingTable& table, size_t temp, int band) {
    const auto by_temp = table.points.find(static_cast<int>(temp));
    if (by_temp == table.points.end()) throw TableError("ring table: no temperature index");
    const auto by_band = by_temp->second.find(band);
    if (by_band == by_temp->second.end())
        throw TableError("ring table: band " + std::to_string(band) + " missing");
    return by_band->second;
}

size_t code_segment(const std::vector<RingTable::Point>& points, double code) {
    size_t high = 1;
    while (high + 1 < points.size() && code > points[high].code) ++high;
    return high;
}

double current_at(const std::vector<RingTable::Point>& points, double code) {
    const size_t high = code_segment(points, code);
    const auto& a = points[high - 1];
    const auto& b = points[high];
    return a.ictl + (b.ictl - a.ictl) * (code - a.code) / (b.code - a.code);
}

// Quadratic in ln Ictl through the three points nearest the code, so the
// slow change of eps along the band is kept; two points give a straight line.
double log_frequency_at(const std::vector<RingTable::Point>& points, double code) {
    const double x = std::log(current_at(points, code));
    if (points.size() == 2) {
        const auto& a = points[0];
        const auto& b = points[1];
        return std::log(a.f) + std::log(b.f / a.f) * (x - std::log(a.ictl)) / std::log(b.ictl / a.ictl);
    }
    size_t first = code_segment(points, code) - 1;
    if (first + 3 > points.size()) first = points.size() - 3;
    if (first > 0 && code - points[first].code < points[first + 2].code - code &&
        std::abs(code - points[first - 1].code) < std::abs(points[first + 2].code - code))
        --first;
    double value = 0;
    for (size_t i = first; i < first + 3; ++i) {
        double term = std::log(points[i].f);
        for (size_t j = first; j < first + 3; ++j)
            if (j != i) term *= (x - std::log(points[j].ictl)) / (std::log(points[i].ictl) - std::log(points[j].ictl));
        value += term;
    }
    return value;
}

}  // namespace

bool RingTable::has_band(int band) const {
    for (const auto& by_temp : points)
        if (by_temp.second.count(band) == 0) return false;
    return !points.empty();
}

double RingTable::control_current(int band, double code, double temp) const {
    const Bracket at = bracket(temps, temp);
    return blend(current_at(band_points(*this, at.low, band), code),
                 current_at(band_points(*this, at.high, band), code), at.weight);
}

double RingTable::frequency(int band, double code, double temp) const {
    const Bracket at = bracket(temps, temp);
    return std::exp(blend(log_frequency_at(band_points(*this, at.low, band), code),
                          log_frequency_at(band_points(*this, at.high, band), code), at.weight));
}

double RingTable::sensitivity(int band, double code, double temp) const {
    const double step = 0.5;
    return std::log(frequency(band, code + step, temp) / frequency(band, code - step, temp)) /
           std::log(control_current(band, code + step, temp) /
                    control_current(band, code - step, temp));
}

double RingTable::dac_step(int band, double code, double temp) const {
    return frequency(band, code + 0.5, temp) - frequency(band, code - 0.5, temp);
}

// ------------------------------------------------------------------------------
// Proportional path
// ------------------------------------------------------------------------------

double KickTable::moved(double error, double code, double temp) const {
    const Bracket at_temp = bracket(temps, temp);
    const Bracket at_code = bracket(codes, code);
    auto curve = [&](size_t t, size_t c) {
        const auto& points = curves.at({static_cast<int>(t), static_cast<int>(c)});
        return curve_at(points, error) - curve_at(points, 0);
    };
    return blend(blend(curve(at_temp.low, at_code.low), curve(at_temp.low, at_code.high), at_code.weight),
                 blend(curve(at_temp.high, at_code.low), curve(at_temp.high, at_code.high), at_code.weight),
                 at_temp.weight);
}

double KickTable::beta(double code, double temp) const {
    const double error = 100e-12;
    return -(moved(error, code, temp) - moved(-error, code, temp)) / (2 * error);
}

// ------------------------------------------------------------------------------
// TDC
// ------------------------------------------------------------------------------

int TdcTable::count_at(double input) const {
    std::vector<std::pair<double, double>> curve;
    for (size_t i = 0; i < error.size(); ++i) curve.push_back({error[i], count[i]});
    if (input <= error.front()) return count.front();
    if (input >= error.back()) return count.back();
    const double value = curve_at(curve, input);
    return std::clamp(static_cast<int>(std::floor(value + 0.5)), 0, 16);
}

double TdcTable::step() const {
    double s0 = 0, sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (size_t i = 0; i < error.size(); ++i) {
        if (count[i] <= 0 || count[i] >= 16) continue;
        const double x = error[i] * 1e12;
        s0 += 1; sx += x; sy += count[i]; sxx += x * x; sxy += x * count[i];
    }
    if (s0 < 3) throw TableError("tdc table: fewer than three unsaturated points");
    const double slope = (s0 * sxy - sx * sy) / (s0 * sxx - sx * sx);
    return 1e-12 / slope;
}

double TdcTable::offset() const {
    double s0 = 0, sx = 0, sy = 0;
    for (size_t i = 0; i < error.size(); ++i) {
        if (count[i] <= 0 || count[i] >= 16) continue;
        s0 += 1; sx += error[i]; sy += count[i];
    }
    const double delta = step();
    return (sx - (sy - 8 * s0) * delta) / s0;
}

// ------------------------------------------------------------------------------
// Band hops
// ------------------------------------------------------------------------------

double HopTable::moved(int from_band, int to_band, double temp) const {
    const bool up = to_band > from_band;
    std::map<double, std::pair<double, int>> by_temp;
    for (const auto& entry : entries) {
        if ((entry.to_band > entry.from_band) != up) continue;
        by_temp[entry.temp].first += entry.moved;
        by_temp[entry.temp].second += 1;
    }
    if (by_temp.empty()) throw TableError("hop table: no hop in this direction");
    std::vector<std::pair<double, double>> curve;
    for (const auto& [t, sum] : by_temp) curve.push_back({t, sum.first / sum.second});
    return curve_at(curve, std::clamp(temp, curve.front().first, curve.back().first));
}

// ------------------------------------------------------------------------------
// Scalars
// ------------------------------------------------------------------------------

double Scalars::get(const std::string& name) const {
    const auto found = values.find(name);
    if (found == values.end()) throw TableError("blocks.tbl: no value for " + name);
    return found->second;
}

// A test that overrides a scalar must name one that the model reads
void Scalars::set(const std::string& name, double value) {
    const auto found = values.find(name);
    if (found == values.end()) throw TableError("blocks.tbl: no scalar named " + name);
    found->second = value;
}

// ------------------------------------------------------------------------------
// Loading a corner
// ------------------------------------------------------------------------------

RingTable load_ring(const std::string& path) {
    RingTable ring;
    const Rows rows = read_rows(path, {"temp_c", "band", "code", "ictl_ua", "f_mhz"});
    std::vector<double> temps;
    for (const auto& row : rows) temps.push_back(row[0]);
    ring.temps = sorted_unique(temps);
    for (const auto& row : rows) {
        if (row[3] <= 0 || row[4] <= 0) throw TableError(path + ": current and frequency must be positive");
        const int t = static_cast<int>(index_of(ring.temps, row[0]));
        ring.points[t][static_cast<int>(row[1])].push_back({row[2], row[3] * 1e-6, row[4] * 1e6});
    }
    for (auto& by_temp : ring.points)
        for (auto& by_band : by_temp.second) {
            auto& points = by_band.second;
            std::sort(points.begin(), points.end(),
                      [](const auto& a, const auto& b) { return a.code < b.code; });
            if (points.size() < 2) throw TableError(path + ": a band needs two codes or more");
            for (size_t i = 1; i < points.size(); ++i)
                if (points[i].code == points[i - 1].code || points[i].ictl <= points[i - 1].ictl)
                    throw TableError(path + ": codes must be distinct with rising current");
        }
    std::set<int> bands;
    for (const auto& by_temp : ring.points)
        for (const auto& by_band : by_temp.second) bands.insert(by_band.first);
    for (int band : bands)
        if (!ring.has_band(band))
            throw TableError(path + ": band " + std::to_string(band) + " missing at one temperature");
    return ring;
}

Tables Tables::load(const std::string& folder) {
    Tables tables;

    tables.ring = load_ring(folder + "/ring.tbl");

    // kick
    {
        const std::string path = folder + "/kick.tbl";
        const Rows rows = read_rows(path, {"temp_c", "code", "error_ps", "moved_ps"});
        std::vector<double> temps, codes;
        for (const auto& row : rows) { temps.push_back(row[0]); codes.push_back(row[1]); }
        tables.kick.temps = sorted_unique(temps);
        tables.kick.codes = sorted_unique(codes);
        for (const auto& row : rows) {
            const int t = static_cast<int>(index_of(tables.kick.temps, row[0]));
            const int c = static_cast<int>(index_of(tables.kick.codes, row[1]));
            tables.kick.curves[{t, c}].push_back({row[2] * 1e-12, row[3] * 1e-12});
        }
        for (size_t t = 0; t < tables.kick.temps.size(); ++t)
            for (size_t c = 0; c < tables.kick.codes.size(); ++c) {
                auto found = tables.kick.curves.find({static_cast<int>(t), static_cast<int>(c)});
                if (found == tables.kick.curves.end() || found->second.size() < 2)
                    throw TableError(path + ": every temperature and code needs two errors or more");
                std::sort(found->second.begin(), found->second.end());
            }
    }

    // tdc
    {
        const std::string path = folder + "/tdc.tbl";
        Rows rows = read_rows(path, {"error_ps", "count", "early", "late"});
        std::sort(rows.begin(), rows.end());
        for (const auto& row : rows) {
            if (row[1] < 0 || row[1] > 16) throw TableError(path + ": count outside 0 to 16");
            tables.tdc.error.push_back(row[0] * 1e-12);
            tables.tdc.count.push_back(static_cast<int>(row[1]));
            tables.tdc.early.push_back(row[2] > 0.5);
            tables.tdc.late.push_back(row[3] > 0.5);
        }
        auto threshold = [&](const std::vector<int>& flag, bool low_side) {
            for (size_t i = 1; i < flag.size(); ++i)
                if (flag[i] != flag[i - 1] && (low_side ? flag[i - 1] : flag[i]))
                    return (tables.tdc.error[i] + tables.tdc.error[i - 1]) / 2;
            throw TableError(path + ": a range flag never switches");
        };
        tables.tdc.early_threshold = threshold(tables.tdc.early, true);
        tables.tdc.late_threshold = threshold(tables.tdc.late, false);
        tables.tdc.step();
    }

    // hop, absent from the loop bench's step tables; a hop then throws
    if (std::ifstream(folder + "/hop.tbl")) {
        const std::string path = folder + "/hop.tbl";
        const Rows rows = read_rows(path, {"temp_c", "from_band", "to_band", "from_code", "to_code", "moved_ps"});
        for (const auto& row : rows)
            tables.hop.entries.push_back({row[0], static_cast<int>(row[1]), static_cast<int>(row[2]), row[5] * 1e-12});
    }

    // scalars
    {
        const std::string path = folder + "/blocks.tbl";
        std::ifstream file(path);
        if (!file) throw TableError(path + ": cannot be opened");
        std::string line;
        for (int number = 1; std::getline(file, line); ++number) {
            const auto fields = split(line);
            if (fields.empty() || fields.front()[0] == '#') continue;
            const std::string where = path + ":" + std::to_string(number);
            if (fields.size() != 2) throw TableError(where + ": expected a name and a value");
            tables.scalars.values[fields[0]] = parse_number(fields[1], where);
        }
        for (const char* name : {"corner_temp_c", "dac_k", "divider_div4_s", "divider_div8_s", "divider_fb_s",
                                 "kick_duration_s", "hop_duration_s", "tdc_latency_s", "tdc_trim_steps",
                                 "bias_settle_s"})
            tables.scalars.get(name);
    }
    return tables;
}

// ------------------------------------------------------------------------------
// Writing a corner
// ------------------------------------------------------------------------------

void Tables::save(const std::string& folder) const {
    auto open = [&](const std::string& name) {
        std::ofstream file(folder + "/" + name);
        if (!file) throw TableError(folder + "/" + name + ": cannot be written");
        file << std::setprecision(9);
        return file;
    };

    auto ring_file = open("ring.tbl");
    ring_file << "temp_c band code ictl_ua f_mhz\n";
    for (const auto& [t, by_band] : ring.points)
        for (const auto& [band, points] : by_band)
            for (const auto& point : points)
                ring_file << ring.temps[t] << " " << band << " " << point.code << " "
                          << point.ictl * 1e6 << " " << point.f * 1e-6 << "\n";

    auto kick_file = open("kick.tbl");
    kick_file << "temp_c code error_ps moved_ps\n";
    for (const auto& [key, curve] : kick.curves)
        for (const auto& [error, moved] : curve)
            kick_file << kick.temps[key.first] << " " << kick.codes[key.second] << " "
                      << error * 1e12 << " " << moved * 1e12 << "\n";

    auto tdc_file = open("tdc.tbl");
    tdc_file << "error_ps count early late\n";
    for (size_t i = 0; i < tdc.error.size(); ++i)
        tdc_file << tdc.error[i] * 1e12 << " " << tdc.count[i] << " " << tdc.early[i] << " "
                 << tdc.late[i] << "\n";

    auto hop_file = open("hop.tbl");
    hop_file << "temp_c from_band to_band from_code to_code moved_ps\n";
    for (const auto& entry : hop.entries)
        hop_file << entry.temp << " " << entry.from_band << " " << entry.to_band << " 0 0 "
                 << entry.moved * 1e12 << "\n";

    auto scalar_file = open("blocks.tbl");
    for (const auto& [name, value] : scalars.values) scalar_file << name << " " << value << "\n";
}

// ------------------------------------------------------------------------------
// Nominal corner
// ------------------------------------------------------------------------------

Tables Tables::nominal() {
    Tables tables;

    // ring: f = g_band (K + c)^eps, band step 1.12, drift D = 1.2 from -40 to 125 C
    const double K = 180, eps = 0.69, step = 1.12, drift = 1.2;
    const double i_lsb = 200e-6 / K;
    const double lock_code = 110;
    const double g3 = 800e6 / std::pow(K + lock_code, eps);
    tables.ring.temps = {-40, 27, 125};
    for (size_t t = 0; t < tables.ring.temps.size(); ++t) {
        const double scale = std::pow(drift, -(tables.ring.temps[t] - 27) / 165);
        for (int band = 0; band < 8; ++band)
            for (double code : {0.0, 64.0, 128.0, 192.0, 255.0})
                tables.ring.points[static_cast<int>(t)][band].push_back(
                    {code, i_lsb * (K + code), scale * g3 * std::pow(step, band - 3) * std::pow(K + code, eps)});
    }

    // proportional path: beta = 0.25 to 300 ps, then a V2I clipped at 8.5 %
    tables.kick.temps = {-40, 125};
    tables.kick.codes = {40, 200};
    for (int t = 0; t < 2; ++t)
        for (int c = 0; c < 2; ++c)
            for (double error : {-1000e-12, -300e-12, -100e-12, 0.0, 100e-12, 300e-12, 1000e-12}) {
                const double size = std::abs(error);
                const double moved = size <= 300e-12 ? 0.25 * size : 75e-12 + 0.085 * (size - 300e-12);
                tables.kick.curves[{t, c}].push_back({error, error > 0 ? -moved : moved});
            }

    // TDC: 10 ps step, no offset, flags at 80 ps
    for (int ps = -160; ps <= 160; ps += 4) {
        const double error = ps * 1e-12;
        tables.tdc.error.push_back(error);
        tables.tdc.count.push_back(std::clamp(static_cast<int>(std::floor(8 + ps / 10.0 + 0.5)), 0, 16));
        tables.tdc.early.push_back(ps < -80);
        tables.tdc.late.push_back(ps > 80);
    }
    tables.tdc.early_threshold = -82e-12;
    tables.tdc.late_threshold = 82e-12;

    // hops with no transient
    tables.hop.entries = {{-40, 3, 4, 0}, {-40, 4, 3, 0}, {125, 3, 4, 0}, {125, 4, 3, 0}};

    tables.scalars.values = {
        {"corner_temp_c", 27},        {"divider_div4_s", 0.2e-9},  {"divider_div8_s", 0.3e-9},
        {"divider_fb_s", 0.4e-9},     {"kick_duration_s", 5e-9},   {"hop_duration_s", 10e-9},
        {"tdc_latency_s", 3e-9},      {"tdc_trim_steps", 0},       {"bias_settle_s", 1.3e-6},
        {"dac_k", K},
    };
    return tables;
}

}  // namespace bhiclk
