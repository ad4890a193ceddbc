// ------------------------------------------------------------------------------
// noise.cpp   Phase noise from the ISF and .noise tables
// ------------------------------------------------------------------------------

#include "noise.h"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <set>
#include <sstream>

namespace bhiclk {

namespace {

// ------------------------------------------------------------------------------
// Helpers
// ------------------------------------------------------------------------------

double number(const std::string& text, const std::string& where) {
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || end != text.c_str() + text.size() || !std::isfinite(value))
        throw TableError(where + ": not a number: '" + text + "'");
    return value;
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// Periodic linear interpolation over points sorted by phase in [0, 1)
double periodic(const std::vector<double>& phase, const std::vector<double>& value, double x) {
    const size_t n = phase.size();
    if (n == 0) throw TableError("interpolation over no points");
    if (n == 1) return value[0];
    x -= std::floor(x);
    size_t high = 0;
    while (high < n && phase[high] <= x) ++high;
    const size_t low = high == 0 ? n - 1 : high - 1;
    const size_t next = high == n ? 0 : high;
    double span = phase[next] - phase[low];
    double along = x - phase[low];
    if (span <= 0) span += 1;
    if (along < 0) along += 1;
    return value[low] + (value[next] - value[low]) * along / span;
}

// Log-log interpolation in frequency, linear where a value is zero
double in_frequency(const std::vector<double>& frequency, const std::vector<double>& value, double f) {
    if (f < frequency.front() * (1 - 1e-9) || f > frequency.back() * (1 + 1e-9))
        throw TableError("noise table: " + std::to_string(f) + " Hz is outside the table");
    size_t high = 1;
    while (high + 1 < frequency.size() && f > frequency[high]) ++high;
    const size_t low = high - 1;
    const double weight = std::log(f / frequency[low]) / std::log(frequency[high] / frequency[low]);
    if (value[low] > 0 && value[high] > 0)
        return std::exp(std::log(value[low]) + (std::log(value[high]) - std::log(value[low])) * weight);
    return value[low] + (value[high] - value[low]) * weight;
}

std::vector<std::string> words(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field) fields.push_back(field);
    return fields;
}

}  // namespace

// ------------------------------------------------------------------------------
// ngspice noise runs
// ------------------------------------------------------------------------------

NoiseRun read_noise_raw(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw TableError(path + ": cannot be opened");

    std::string line, plot;
    long variables = -1, points = -1;
    while (std::getline(file, line)) {
        if (line.rfind("Plotname:", 0) == 0) plot = line.substr(9);
        else if (line.rfind("No. Variables:", 0) == 0) variables = std::atol(line.c_str() + 14);
        else if (line.rfind("No. Points:", 0) == 0) points = std::atol(line.c_str() + 11);
        else if (line.rfind("Variables:", 0) == 0) break;
    }
    if (!contains(plot, "Noise Spectral Density")) throw TableError(path + ": not a noise spectrum plot");
    if (variables < 2 || points < 2) throw TableError(path + ": no variable or point count");

    std::vector<std::string> names;
    for (long i = 0; i < variables; ++i) {
        if (!std::getline(file, line)) throw TableError(path + ": variable list ends early");
        const auto fields = words(line);
        if (fields.size() < 2 || fields[0] != std::to_string(i)) throw TableError(path + ": bad variable line");
        names.push_back(fields[1]);
    }
    if (names[0] != "frequency") throw TableError(path + ": the first vector is not the frequency");
    if (!std::getline(file, line) || line.rfind("Values:", 0) != 0) throw TableError(path + ": no value list");

    std::vector<std::vector<double>> columns(variables);
    std::string token;
    for (long point = 0; point < points; ++point) {
        if (!(file >> token) || token != std::to_string(point)) throw TableError(path + ": point " + std::to_string(point) + " missing");
        for (long i = 0; i < variables; ++i) {
            if (!(file >> token)) throw TableError(path + ": value list ends early");
            columns[i].push_back(number(token, path));
        }
    }
    if (file >> token) throw TableError(path + ": text after the last point");

    NoiseRun run;
    run.frequency = columns[0];
    for (long i = 1; i < variables; ++i)
        if (!run.density.emplace(names[i], columns[i]).second) throw TableError(path + ": vector " + names[i] + " repeated");
    for (size_t i = 1; i < run.frequency.size(); ++i)
        if (!(run.frequency[i] > run.frequency[i - 1])) throw TableError(path + ": frequencies not ascending");
    return run;
}

std::map<std::string, std::vector<double>> group_power(const NoiseRun& run, GroupOf classify) {
    // device entries and their generators, "onoise.DEVICE.GENERATOR" or, at
    // the top level, "onoise_DEVICE_GENERATOR"
    std::set<std::string> keys;
    for (const auto& [name, values] : run.density)
        if (name.rfind("onoise.", 0) == 0 || name.rfind("onoise_", 0) == 0) keys.insert(name.substr(7));
    keys.erase("spectrum");

    std::map<std::string, std::map<std::string, const std::vector<double>*>> generators;
    std::set<std::string> devices;
    for (const auto& key : keys) {
        bool generator = false;
        for (char separator : {'.', '_'}) {
            const size_t cut = key.rfind(separator);
            if (cut == std::string::npos) continue;
            const std::string parent = key.substr(0, cut);
            if (keys.count(parent)) {
                const std::string prefix = run.density.count("onoise." + key) ? "onoise." : "onoise_";
                generators[parent][key.substr(cut + 1)] = &run.density.at(prefix + key);
                generator = true;
                break;
            }
        }
        if (!generator) devices.insert(key);
    }
    if (devices.empty()) throw TableError("noise run without device summaries");

    const size_t n = run.frequency.size();
    std::map<std::string, std::vector<double>> power;
    for (const auto& device : devices) {
        const std::string group = classify(device);
        if (group.empty()) continue;
        auto& total = power[group];
        auto& flicker = power[group + ".flicker"];
        total.resize(n, 0.0);
        flicker.resize(n, 0.0);
        const auto found = generators.find(device);
        if (found == generators.end()) {
            const std::string prefix = run.density.count("onoise." + device) ? "onoise." : "onoise_";
            const auto& values = run.density.at(prefix + device);
            for (size_t i = 0; i < n; ++i) total[i] += values[i] * values[i];
            continue;
        }
        for (const auto& [kind, values] : found->second) {
            for (size_t i = 0; i < n; ++i) {
                const double density = (*values)[i] * (*values)[i];
                total[i] += density;
                if (kind == "1overf") flicker[i] += density;
            }
        }
    }
    return power;
}

std::string node_group(const std::string& device) { return contains(device, "pfet") ? "p" : "n"; }

std::string rail_group(const std::string& device) {
    return contains(device, "xheld.xring.x") && contains(device, ".xps.") ? "ring" : "";
}

std::string control_group(const std::string& device) {
    if (contains(device, "xheld.xring.")) return "ring";
    if (contains(device, "xheld.xdac.")) return "dac";
    if (contains(device, "xheld.xbias.")) return "bias";
    if (contains(device, "xheld.xv2i.")) return "v2i";
    if (contains(device, "xheld.xpump.")) return "pump";
    return "other";
}

const std::vector<std::string> control_groups = {"ring", "dac", "bias", "v2i", "pump", "other"};

// ------------------------------------------------------------------------------
// Noise tables
// ------------------------------------------------------------------------------

double IsfTable::gamma_per_charge(double x) const {
    std::vector<double> ratio;
    for (size_t i = 0; i < phase.size(); ++i) ratio.push_back(shift[i] / charge[i]);
    return periodic(phase, ratio, x);
}

namespace {

// rms and mean of Gamma over a fine phase grid
std::pair<double, double> gamma_moments(const IsfTable& isf) {
    const int grid = 2000;
    double sum = 0, squares = 0;
    for (int i = 0; i < grid; ++i) {
        const double gamma = isf.gamma_per_charge((i + 0.5) / grid) * isf.qmax;
        sum += gamma;
        squares += gamma * gamma;
    }
    return {std::sqrt(squares / grid), sum / grid};
}

}  // namespace

double IsfTable::gamma_rms() const { return gamma_moments(*this).first; }
double IsfTable::gamma_dc() const { return gamma_moments(*this).second; }

double IsfTable::gamma_rms(double size) const {
    IsfTable part;
    part.qmax = qmax;
    for (size_t i = 0; i < phase.size(); ++i) {
        if (std::abs(charge[i] - size) > 0.01 * size) continue;
        part.phase.push_back(phase[i]);
        part.charge.push_back(charge[i]);
        part.shift.push_back(shift[i]);
    }
    if (part.phase.size() < 4) throw TableError("isf.tbl: fewer than 4 kicks of the given charge");
    return part.gamma_rms();
}

double SpectrumTable::at(const std::string& column, double x, double f) const {
    const auto found = psd.find(column);
    if (found == psd.end()) throw TableError("noise table: no column " + column);
    std::vector<double> by_phase;
    for (const auto& spectrum : found->second) by_phase.push_back(in_frequency(frequency, spectrum, f));
    return periodic(phase, by_phase, x);
}

double SpectrumTable::mean(const std::string& column, double f) const {
    double sum = 0;
    for (double x : phase) sum += at(column, x, f);
    return sum / phase.size();
}

namespace {

SpectrumTable load_spectrum(const std::string& path, const std::vector<std::string>& columns) {
    const Rows rows = read_rows(path, columns);
    SpectrumTable table;
    std::map<double, std::vector<const std::vector<double>*>> by_phase;
    for (const auto& row : rows) {
        if (row[0] < 0 || row[0] >= 1) throw TableError(path + ": phase outside 0 to 1");
        for (size_t c = 2; c < row.size(); ++c)
            if (row[c] < 0) throw TableError(path + ": negative density");
        by_phase[row[0]].push_back(&row);
    }
    for (const auto& [x, list] : by_phase) {
        std::vector<double> frequency;
        for (const auto* row : list) frequency.push_back((*row)[1]);
        for (size_t i = 1; i < frequency.size(); ++i)
            if (!(frequency[i] > frequency[i - 1])) throw TableError(path + ": frequencies not ascending");
        if (table.phase.empty()) table.frequency = frequency;
        else if (frequency != table.frequency) throw TableError(path + ": phase points differ in frequency");
        if (frequency.size() < 2) throw TableError(path + ": fewer than two frequencies");
        table.phase.push_back(x);
        for (size_t c = 2; c < columns.size(); ++c) {
            std::vector<double> spectrum;
            for (const auto* row : list) spectrum.push_back((*row)[c]);
            table.psd[columns[c]].push_back(spectrum);
        }
    }
    return table;
}

}  // namespace

NoiseTables NoiseTables::load(const std::string& folder) {
    NoiseTables tables;
    const std::string isf_path = folder + "/isf.tbl";
    const Rows rows = read_rows(isf_path, {"charge_c", "qmax_c", "power_w", "phase", "shift_rad"});
    std::vector<std::vector<double>> kicks(rows.begin(), rows.end());
    std::sort(kicks.begin(), kicks.end(), [](const auto& a, const auto& b) { return a[3] < b[3]; });
    for (const auto& row : kicks) {
        if (!(row[0] > 0)) throw TableError(isf_path + ": charge must be positive");
        if (row[3] < 0 || row[3] >= 1) throw TableError(isf_path + ": phase outside 0 to 1");
        if (row[1] != kicks[0][1] || row[2] != kicks[0][2]) throw TableError(isf_path + ": qmax_c or power_w varies");
        tables.isf.charge.push_back(row[0]);
        tables.isf.phase.push_back(row[3]);
        tables.isf.shift.push_back(row[4]);
    }
    tables.isf.qmax = kicks[0][1];
    tables.isf.power = kicks[0][2];
    if (!(tables.isf.qmax > 0)) throw TableError(isf_path + ": qmax_c must be positive");
    if (kicks.size() < 20) throw TableError(isf_path + ": fewer than 20 kicks");

    tables.node = load_spectrum(folder + "/node_noise.tbl",
                                {"phase", "f_hz", "white_a2hz", "flicker_p_a2hz", "flicker_n_a2hz"});
    std::vector<std::string> columns = {"phase", "f_hz"};
    for (const auto& group : control_groups) columns.push_back(group + "_a2hz");
    tables.control = load_spectrum(folder + "/control_noise.tbl", columns);
    return tables;
}

// ------------------------------------------------------------------------------
// Tables from the decks
// ------------------------------------------------------------------------------

void write_noise_tables(const std::string& isf_log, const std::string& noise_log, const std::string& runs,
                        const std::string& folder) {
    // kicks
    std::ifstream isf(isf_log);
    if (!isf) throw TableError(isf_log + ": cannot be opened");
    std::vector<std::vector<std::string>> kicks;
    std::string qmax, power, line;
    bool isf_clean = false;
    while (std::getline(isf, line)) {
        const auto fields = words(line);
        if (fields.empty()) continue;
        if (fields[0] == "isf" && fields.size() == 4) kicks.push_back(fields);
        else if (fields[0] == "isf_qmax_c" && fields.size() == 3) qmax = fields[2];
        else if (fields[0] == "isf_lane_power_w" && fields.size() == 3) power = fields[2];
        else if (fields[0] == "isf_failures" && fields.size() == 2) isf_clean = fields[1] == "0";
        else if (fields[0] == "isf_fail") throw TableError(isf_log + ": " + line);
    }
    if (!isf_clean) throw TableError(isf_log + ": no 'isf_failures 0' line");
    if (qmax.empty() || power.empty()) throw TableError(isf_log + ": no charge swing or power");
    if (kicks.size() < 20) throw TableError(isf_log + ": fewer than 20 kicks");
    for (const auto& kick : kicks)
        for (size_t i = 1; i < 4; ++i) number(kick[i], isf_log);
    number(qmax, isf_log);
    number(power, isf_log);

    // phase points of the noise runs
    std::ifstream noise(noise_log);
    if (!noise) throw TableError(noise_log + ": cannot be opened");
    std::vector<std::pair<std::string, double>> points;
    bool noise_clean = false;
    while (std::getline(noise, line)) {
        const auto fields = words(line);
        if (fields.empty()) continue;
        if (fields[0] == "noise_phase" && fields.size() == 8) points.emplace_back(fields[1], number(fields[2], noise_log));
        else if (fields[0] == "noise_failures" && fields.size() == 2) noise_clean = fields[1] == "0";
        else if (fields[0] == "noise_fail") throw TableError(noise_log + ": " + line);
    }
    if (!noise_clean) throw TableError(noise_log + ": no 'noise_failures 0' line");
    if (points.size() < 4) throw TableError(noise_log + ": fewer than 4 phase points");

    std::filesystem::create_directories(folder);
    auto open = [&](const std::string& name) {
        std::ofstream file(folder + "/" + name);
        if (!file) throw TableError(folder + "/" + name + ": cannot be written");
        file << std::setprecision(6);
        return file;
    };

    std::ofstream isf_table = open("isf.tbl");
    isf_table << "# Ring phase shift of charge kicks into n1, pn_isf.sp, written by bhiclk_model noisetable\n"
              << "charge_c qmax_c power_w phase shift_rad\n";
    for (const auto& kick : kicks)
        isf_table << kick[1] << " " << qmax << " " << power << " " << kick[2] << " " << kick[3] << "\n";

    std::ofstream node_table = open("node_noise.tbl");
    node_table << "# Current noise into the held stage node n1, pn_noise.sp, written by bhiclk_model noisetable\n"
               << "phase f_hz white_a2hz flicker_p_a2hz flicker_n_a2hz\n";
    std::ofstream control_table = open("control_noise.tbl");
    control_table << "# Current noise into the held control node, and the starving devices' into the held\n"
                  << "# rail as ring, pn_noise.sp, written by bhiclk_model noisetable\nphase f_hz";
    for (const auto& group : control_groups) control_table << " " << group << "_a2hz";
    control_table << "\n";

    std::vector<double> frequency;
    int control_points = 0;
    for (const auto& [index, x] : points) {
        const NoiseRun node = read_noise_raw(runs + "/pn_noise_node" + index);
        if (frequency.empty()) frequency = node.frequency;
        if (node.frequency != frequency) throw TableError(runs + ": noise runs differ in frequency");
        auto power_node = group_power(node, node_group);
        for (const char* side : {"p", "n"}) {
            power_node[side].resize(frequency.size(), 0.0);
            power_node[std::string(side) + ".flicker"].resize(frequency.size(), 0.0);
        }
        for (size_t i = 0; i < frequency.size(); ++i) {
            const double flicker_p = power_node["p.flicker"][i], flicker_n = power_node["n.flicker"][i];
            const double white = power_node["p"][i] + power_node["n"][i] - flicker_p - flicker_n;
            node_table << x << " " << frequency[i] << " " << std::max(white, 0.0) << " " << flicker_p << " "
                       << flicker_n << "\n";
        }

        const std::string rail_path = runs + "/pn_noise_rail" + index;
        const std::string ictl_path = runs + "/pn_noise_ictl" + index;
        const bool has_rail = std::filesystem::exists(rail_path), has_ictl = std::filesystem::exists(ictl_path);
        if (has_rail != has_ictl) throw TableError(runs + ": rail and control runs do not pair at point " + index);
        if (!has_rail) continue;
        const NoiseRun rail = read_noise_raw(rail_path);
        const NoiseRun ictl = read_noise_raw(ictl_path);
        if (rail.frequency != frequency || ictl.frequency != frequency)
            throw TableError(runs + ": noise runs differ in frequency");
        auto power_rail = group_power(rail, rail_group);
        auto power_ictl = group_power(ictl, control_group);
        power_rail["ring"].resize(frequency.size(), 0.0);
        for (const auto& group : control_groups) power_ictl[group].resize(frequency.size(), 0.0);
        for (size_t i = 0; i < frequency.size(); ++i) {
            control_table << x << " " << frequency[i];
            for (const auto& group : control_groups)
                control_table << " " << power_ictl[group][i] + (group == "ring" ? power_rail["ring"][i] : 0.0);
            control_table << "\n";
        }
        ++control_points;
    }
    if (control_points == 0) throw TableError(runs + ": no control-node noise run");
    if (!isf_table || !node_table || !control_table) throw TableError(folder + ": write failed");
}

// ------------------------------------------------------------------------------
// Phase noise
// ------------------------------------------------------------------------------

double ring_node_psd(const NoiseTables& tables, double f, double f_out, int stages) {
    const int grid = 240;
    double white = 0, flicker_p = 0, flicker_n = 0;
    for (int i = 0; i < grid; ++i) {
        const double x = (i + 0.5) / grid;
        const double g = tables.isf.gamma_per_charge(x);
        white += g * g * tables.node.at("white_a2hz", x, f_out);
        flicker_p += g * std::sqrt(tables.node.at("flicker_p_a2hz", x, f));
        flicker_n += g * std::sqrt(tables.node.at("flicker_n_a2hz", x, f));
    }
    white /= grid;
    flicker_p /= grid;
    flicker_n /= grid;
    const double omega = 2 * M_PI * f;
    return stages * (white + flicker_p * flicker_p + flicker_n * flicker_n) / (omega * omega);
}

namespace {

struct LoopTerms {
    std::complex<double> step;   // z - 1
    std::complex<double> d;      // loop filter
};

LoopTerms loop_terms(double f, double beta, double alpha, double f_ref) {
    const std::complex<double> z = std::polar(1.0, 2 * M_PI * f / f_ref);
    return {z - 1.0, beta + alpha / (z - 1.0)};
}

}  // namespace

double vco_transfer(double f, double beta, double alpha, double f_ref) {
    const LoopTerms t = loop_terms(f, beta, alpha, f_ref);
    return std::norm(t.step / (t.step + t.d));
}

double reference_transfer(double f, double beta, double alpha, double f_ref) {
    const LoopTerms t = loop_terms(f, beta, alpha, f_ref);
    return std::norm(t.d / (t.step + t.d));
}

double tdc_transfer(double f, double beta, double alpha, double f_ref) {
    const LoopTerms t = loop_terms(f, beta, alpha, f_ref);
    return std::norm(alpha / t.step / (t.step + t.d));
}

NoiseSpectra phase_noise(const NoiseTables& tables, const LoopSettings& loop, double f_low, double f_high,
                         int points_a_decade) {
    NoiseSpectra spectra;
    const int count = static_cast<int>(std::ceil(std::log10(f_high / f_low) * points_a_decade));
    for (int i = 0; i <= count; ++i) spectra.frequency.push_back(f_low * std::pow(f_high / f_low, double(i) / count));

    spectra.sources = {"ring"};
    for (const auto& group : control_groups) spectra.sources.push_back(group == "ring" ? "mirror" : group);
    spectra.sources.push_back("tdc");
    spectra.sources.push_back("reference");

    const double to_output = std::pow(2 * M_PI * loop.f_out, 2);
    const double tdc_time = loop.tdc_step * loop.tdc_step / 12 * 2 / loop.f_ref;
    const double reference_time = 2 * std::pow(10, loop.reference_dbc / 10) / std::pow(2 * M_PI * loop.f_ref, 2);

    for (double f : spectra.frequency) {
        const double high_pass = vco_transfer(f, loop.beta, loop.alpha, loop.f_ref);
        const double ring = ring_node_psd(tables, f, loop.f_out, loop.stages);
        spectra.open["ring"].push_back(ring);
        spectra.closed["ring"].push_back(ring * high_pass);
        for (const auto& group : control_groups) {
            const std::string name = group == "ring" ? "mirror" : group;
            const double open = loop.kvco * loop.kvco * tables.control.mean(group + "_a2hz", f) / (f * f);
            spectra.open[name].push_back(open);
            spectra.closed[name].push_back(open * high_pass);
        }
        spectra.closed["tdc"].push_back(to_output * tdc_time * tdc_transfer(f, loop.beta, loop.alpha, loop.f_ref));
        spectra.closed["reference"].push_back(to_output * reference_time *
                                              reference_transfer(f, loop.beta, loop.alpha, loop.f_ref));
    }
    return spectra;
}

double integrated_rms(const std::vector<double>& frequency, const std::vector<double>& psd, double f_out) {
    if (frequency.size() != psd.size() || frequency.size() < 2) throw std::runtime_error("integration: bad grid");
    double phase = 0;
    for (size_t i = 1; i < frequency.size(); ++i)
        phase += 0.5 * (psd[i] + psd[i - 1]) * (frequency[i] - frequency[i - 1]);
    return std::sqrt(phase) / (2 * M_PI * f_out);
}

}  // namespace bhiclk
