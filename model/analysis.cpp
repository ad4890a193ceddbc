// ------------------------------------------------------------------------------
// analysis.cpp   Comparisons, jitter and series files
// ------------------------------------------------------------------------------

#include "analysis.h"

#include <cmath>
#include <complex>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <map>
#include <sstream>
#include <stdexcept>

namespace bhiclk {

// ------------------------------------------------------------------------------
// Series files
// ------------------------------------------------------------------------------

std::vector<double> read_series(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot be opened");

    std::map<long, double> by_cycle;
    std::string line;
    for (int number = 1; std::getline(file, line); ++number) {
        const size_t hash = line.find('#');
        if (hash != std::string::npos) line = line.substr(0, hash);
        std::istringstream stream(line);
        std::string cycle_text, error_text, extra;
        if (!(stream >> cycle_text)) continue;
        const std::string where = path + ":" + std::to_string(number);
        if (!(stream >> error_text) || (stream >> extra)) throw std::runtime_error(where + ": expected 'cycle error_ps'");
        char* end = nullptr;
        const long cycle = std::strtol(cycle_text.c_str(), &end, 10);
        if (*end != '\0' || cycle < 0) throw std::runtime_error(where + ": bad cycle '" + cycle_text + "'");
        const double error = std::strtod(error_text.c_str(), &end);
        if (*end != '\0' || !std::isfinite(error)) throw std::runtime_error(where + ": bad error '" + error_text + "'");
        if (!by_cycle.emplace(cycle, error).second) throw std::runtime_error(where + ": cycle repeated");
    }
    if (by_cycle.empty()) throw std::runtime_error(path + ": no cycles");

    std::vector<double> series;
    for (const auto& [cycle, error] : by_cycle) {
        if (cycle != static_cast<long>(series.size()))
            throw std::runtime_error(path + ": cycle " + std::to_string(series.size()) + " missing");
        series.push_back(error);
    }
    return series;
}

void write_series(const std::string& path, const std::vector<double>& error_ps, const std::string& comment) {
    std::ofstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot be written");
    file << "# " << comment << "\n# cycle error_ps\n" << std::fixed << std::setprecision(3);
    for (size_t i = 0; i < error_ps.size(); ++i) file << i << " " << error_ps[i] << "\n";
    if (!file) throw std::runtime_error(path + ": write failed");
}

// ------------------------------------------------------------------------------
// Model agreement
// ------------------------------------------------------------------------------

double model_error_pct(const std::vector<double>& model, const std::vector<double>& transistor, size_t cycles,
                       size_t first) {
    if (cycles == 0) throw std::runtime_error("comparison: no cycles");
    if (model.size() < first + cycles || transistor.size() < first + cycles)
        throw std::runtime_error("comparison: a sequence is shorter than " + std::to_string(first + cycles) +
                                 " cycles");
    double difference = 0, reference = 0;
    for (size_t i = first; i < first + cycles; ++i) {
        difference += (model[i] - transistor[i]) * (model[i] - transistor[i]);
        reference += transistor[i] * transistor[i];
    }
    if (reference <= 0) throw std::runtime_error("comparison: the transistors' sequence is all zero");
    return 100 * std::sqrt(difference / reference);
}

// ------------------------------------------------------------------------------
// Jitter
// ------------------------------------------------------------------------------

namespace {

void fft(std::vector<std::complex<double>>& data) {
    const size_t n = data.size();
    for (size_t i = 1, j = 0; i < n; ++i) {
        size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(data[i], data[j]);
    }
    for (size_t length = 2; length <= n; length <<= 1) {
        const std::complex<double> root = std::polar(1.0, -2 * M_PI / length);
        for (size_t start = 0; start < n; start += length) {
            std::complex<double> w = 1;
            for (size_t k = 0; k < length / 2; ++k) {
                const auto even = data[start + k];
                const auto odd = data[start + k + length / 2] * w;
                data[start + k] = even + odd;
                data[start + k + length / 2] = even - odd;
                w *= root;
            }
        }
    }
}

}  // namespace

double integrated_jitter(const std::vector<double>& edges, double period, double f_low, double f_high) {
    size_t n = 1;
    while (n * 2 <= edges.size()) n *= 2;
    if (n < 64) throw std::runtime_error("jitter: fewer than 64 edges");
    if (!(f_low > 0 && f_high > f_low && f_high <= 0.5 / period))
        throw std::runtime_error("jitter: band outside the sampled range");

    // time-interval error, mean and slope removed
    std::vector<double> tie(n);
    double sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (size_t i = 0; i < n; ++i) {
        tie[i] = (edges[i] - edges[0]) - i * period;
        sx += i; sy += tie[i]; sxx += double(i) * i; sxy += i * tie[i];
    }
    const double slope = (n * sxy - sx * sy) / (n * sxx - sx * sx);
    const double intercept = (sy - slope * sx) / n;

    std::vector<std::complex<double>> data(n);
    double window_power = 0;
    for (size_t i = 0; i < n; ++i) {
        const double window = 0.5 - 0.5 * std::cos(2 * M_PI * i / n);
        window_power += window * window / n;
        data[i] = window * (tie[i] - intercept - slope * i);
    }
    fft(data);

    const double resolution = 1 / (n * period);
    double power = 0;
    for (size_t k = 1; k < n / 2; ++k) {
        const double f = k * resolution;
        if (f < f_low || f > f_high) continue;
        power += 2 * std::norm(data[k]) / (double(n) * n * window_power);
    }
    return std::sqrt(power);
}

}  // namespace bhiclk
