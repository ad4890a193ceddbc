// ------------------------------------------------------------------------------
// cli.cpp   Subcommands of bhiclk_meas
// ------------------------------------------------------------------------------
#include "cli.h"

#include "edges.h"
#include "loop.h"
#include "table.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <ostream>
#include <set>

namespace meas {

namespace {

const char* usage =
    "usage:\n"
    "  bhiclk_meas edges FILE COLUMN THRESHOLD rise|fall\n"
    "  bhiclk_meas loop FILE --ref COL --fb COL --out COL --vth V\n"
    "              [--supply-current COL --vdd V [--current-sign -1|1]]\n"
    "              [--cycles 16] [--window-ps 40] [--ratio 16] [--settle-cycles 24]\n"
    "              [--series OUT]\n"
    "  bhiclk_meas compare A B [--cycles 24] [--first CYCLE]\n";

// ------------------------------------------------------------------------------
// Arguments
// ------------------------------------------------------------------------------

double to_number(const std::string& name, const std::string& text)
{
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
        throw MeasError(name + ": not a number: " + text);
    return value;
}

long to_count(const std::string& name, const std::string& text)
{
    double value = to_number(name, text);
    if (value < 1 || value != std::floor(value) || value > 1e9)
        throw MeasError(name + ": not a positive whole number: " + text);
    return static_cast<long>(value);
}

// Every option takes one value
std::map<std::string, std::string> parse_options(const std::vector<std::string>& args,
                                                 size_t first,
                                                 const std::set<std::string>& known)
{
    std::map<std::string, std::string> options;
    for (size_t i = first; i < args.size(); i += 2) {
        const std::string& name = args[i];
        if (!known.count(name))
            throw MeasError("unknown option " + name);
        if (i + 1 >= args.size())
            throw MeasError(name + " needs a value");
        if (!options.emplace(name, args[i + 1]).second)
            throw MeasError(name + " given twice");
    }
    return options;
}

std::string option(const std::map<std::string, std::string>& options, const std::string& name,
                   const std::string& fallback = "")
{
    auto found = options.find(name);
    if (found != options.end())
        return found->second;
    if (fallback.empty())
        throw MeasError("missing " + name);
    return fallback;
}

// ------------------------------------------------------------------------------
// Figures
// ------------------------------------------------------------------------------

struct Figure {
    std::string name;
    double value;
};

class Report {
public:
    Report(std::ostream& out, std::ostream& err) : out_(out), err_(err) {}

    // A group either yields all its figures or none, and a group that fails
    // makes the exit status non-zero.
    void group(const std::string& what, const std::function<std::vector<Figure>()>& measure)
    {
        std::vector<Figure> figures;
        try {
            figures = measure();
            for (const auto& figure : figures)
                if (!std::isfinite(figure.value))
                    throw MeasError(figure.name + " is not finite");
        } catch (const MeasError& error) {
            err_ << "bhiclk_meas: " << what << ": " << error.what() << "\n";
            failed_ = true;
            return;
        }
        for (const auto& figure : figures)
            print(figure);
    }

    void print(const Figure& figure)
    {
        char text[64];
        std::snprintf(text, sizeof text, "%.6g", figure.value);
        out_ << figure.name << " = " << text << "\n";
    }

    void note(const std::string& text) { err_ << "bhiclk_meas: " << text << "\n"; }

    int status() const { return failed_ ? 1 : 0; }

private:
    std::ostream& out_;
    std::ostream& err_;
    bool failed_ = false;
};

// ------------------------------------------------------------------------------
// edges
// ------------------------------------------------------------------------------

int run_edges(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    if (args.size() != 5)
        throw MeasError("edges takes FILE COLUMN THRESHOLD rise|fall");

    const std::string& column = args[2];
    double threshold = to_number("THRESHOLD", args[3]);
    if (args[4] != "rise" && args[4] != "fall")
        throw MeasError("slope must be rise or fall, not " + args[4]);
    Slope slope = args[4] == "rise" ? Slope::rise : Slope::fall;

    Table table = read_table(args[1], "time", {column});
    std::vector<double> times = crossings(table.scale, table.column(column), threshold, slope);
    if (times.empty())
        err << "bhiclk_meas: no " << args[4] << " crossings of " << column << "\n";

    for (double t : times) {
        char text[64];
        std::snprintf(text, sizeof text, "%.12e", t);
        out << "edge_time_s = " << text << "\n";
    }
    return 0;
}

// ------------------------------------------------------------------------------
// loop
// ------------------------------------------------------------------------------

void write_series(const std::string& path, const std::vector<Cycle>& cycles)
{
    std::ofstream file(path);
    file << "cycle t_ref err_ps\n";
    for (const auto& cycle : cycles) {
        char text[96];
        std::snprintf(text, sizeof text, "%ld %.12e %.6f\n", cycle.index, cycle.t_ref,
                      cycle.error * 1e12);
        file << text;
    }
    if (!file)
        throw MeasError(path + ": cannot write the series");
}

int run_loop(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    if (args.size() < 2)
        throw MeasError("loop takes FILE and options");

    auto options = parse_options(args, 2,
                                 {"--ref", "--fb", "--out", "--vth", "--supply-current", "--vdd",
                                  "--current-sign", "--cycles", "--window-ps", "--ratio",
                                  "--settle-cycles", "--series"});

    std::string ref_name = option(options, "--ref");
    std::string fb_name = option(options, "--fb");
    std::string out_name = option(options, "--out");
    double vth = to_number("--vth", option(options, "--vth"));
    size_t count = to_count("--cycles", option(options, "--cycles", "16"));
    double window = 1e-12 * to_number("--window-ps", option(options, "--window-ps", "40"));
    long ratio = to_count("--ratio", option(options, "--ratio", "16"));
    size_t settle_run = to_count("--settle-cycles", option(options, "--settle-cycles", "24"));

    // Supply current, ngspice sign
    bool with_power = options.count("--supply-current") || options.count("--vdd");
    std::string current_name;
    double vdd = 0, current_sign = -1;
    if (with_power) {
        current_name = option(options, "--supply-current");
        vdd = to_number("--vdd", option(options, "--vdd"));
        current_sign = to_number("--current-sign", option(options, "--current-sign", "-1"));
        if (current_sign != 1 && current_sign != -1)
            throw MeasError("--current-sign must be 1 or -1");
    } else if (options.count("--current-sign")) {
        throw MeasError("--current-sign needs --supply-current and --vdd");
    }

    std::vector<std::string> wanted = {ref_name, fb_name, out_name};
    if (with_power)
        wanted.push_back(current_name);
    Table table = read_table(args[1], "time", wanted);

    // Edges and phase error
    auto ref_edges = crossings(table.scale, table.column(ref_name), vth, Slope::rise);
    auto fb_edges = crossings(table.scale, table.column(fb_name), vth, Slope::rise);
    auto out_edges = crossings(table.scale, table.column(out_name), vth, Slope::rise);
    auto cycles = phase_errors(ref_edges, fb_edges);
    if (cycles.empty())
        throw MeasError("no reference cycle could be measured (" + std::to_string(ref_edges.size()) +
                        " ref and " + std::to_string(fb_edges.size()) + " fb rising edges)");

    if (options.count("--series"))
        write_series(options.at("--series"), cycles);

    Report report(out, err);

    report.group("phase error", [&] {
        std::vector<Figure> figures = {
            {"cycles_measured", static_cast<double>(cycles.size())},
            {"phase_error_initial_ps", 1e12 * cycles.front().error},
        };
        auto settled = settle_position(cycles, window, settle_run);
        if (settled)
            figures.push_back({"settle_cycles", static_cast<double>(*settled)});
        else
            report.note("settle_cycles not given: |error| does not stay within the window for the "
                        "last " + std::to_string(settle_run) + " cycles");
        return figures;
    });

    // Lock window
    LockWindow lock{};
    bool have_lock_window = false;
    report.group("lock window", [&] {
        lock = lock_window(cycles, ref_edges, count);
        have_lock_window = true;
        return std::vector<Figure>{};
    });
    if (!have_lock_window)
        return report.status();

    double f_ref = static_cast<double>(count) / (lock.end - lock.start);
    double sum = 0, peak = 0;
    bool phase_in_window = true;
    for (size_t k = lock.first; k < cycles.size(); ++k) {
        sum += cycles[k].error;
        peak = std::max(peak, std::fabs(cycles[k].error));
        phase_in_window = phase_in_window && std::fabs(cycles[k].error) <= window;
    }
    double mean = sum / static_cast<double>(count);

    report.group("phase error in the lock window", [&] {
        return std::vector<Figure>{
            {"phase_error_mean_ps", 1e12 * mean},
            {"static_phase_error_ps", 1e12 * std::fabs(mean)},
            {"phase_error_peak_ps", 1e12 * peak},
            {"f_ref_mhz", 1e-6 * f_ref},
        };
    });

    // Output count, frequency and spur
    CountWindow counted = count_window(out_edges, lock);
    std::vector<double> window_edges = edges_between(out_edges, counted.start, counted.end);

    report.group("lock", [&] {
        if (table.scale.back() < counted.end)
            throw MeasError("the run ends before the out count window closes");
        long out_cycles = static_cast<long>(window_edges.size());
        bool locked = phase_in_window && out_cycles == ratio * static_cast<long>(count);
        return std::vector<Figure>{
            {"out_cycles", static_cast<double>(out_cycles)},
            {"locked", locked ? 1.0 : 0.0},
        };
    });

    report.group("output frequency", [&] {
        double f_out = 1 / mean_period(window_edges);
        return std::vector<Figure>{
            {"f_out_mhz", 1e-6 * f_out},
            {"ratio_measured", f_out / f_ref},
        };
    });

    report.group("reference spur", [&] {
        return std::vector<Figure>{{"ref_spur_dbc", spur_dbc(window_edges, f_ref)}};
    });

    if (with_power) {
        report.group("power", [&] {
            double current = current_sign * mean_over(table.scale, table.column(current_name),
                                                      lock.start, lock.end);
            double power = vdd * current;
            if (!(power > 0))
                throw MeasError("supply power is not positive (" + std::to_string(1e3 * power) +
                                " mW), check --current-sign");
            return std::vector<Figure>{{"power_mw", 1e3 * power}};
        });
    }

    return report.status();
}

// ------------------------------------------------------------------------------
// compare
// ------------------------------------------------------------------------------

std::map<long, double> read_series(const std::string& path)
{
    Table table = read_table(path, "cycle", {"err_ps"});
    const auto& error = table.column("err_ps");

    std::map<long, double> series;
    for (size_t k = 0; k < table.scale.size(); ++k) {
        double cycle = table.scale[k];
        if (cycle != std::floor(cycle) || std::fabs(cycle) > 1e9)
            throw MeasError(path + ": cycle is not a whole number");
        if (!series.emplace(static_cast<long>(cycle), error[k]).second)
            throw MeasError(path + ": cycle " + std::to_string(static_cast<long>(cycle)) +
                            " appears twice");
    }
    return series;
}

int run_compare(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    if (args.size() < 3)
        throw MeasError("compare takes A B");

    auto options = parse_options(args, 3, {"--cycles", "--first"});
    size_t count = to_count("--cycles", option(options, "--cycles", "24"));
    bool from_first = options.count("--first") != 0;
    double first = from_first ? to_number("--first", options.at("--first")) : 0;

    auto a = read_series(args[1]);
    auto b = read_series(args[2]);

    std::vector<double> model, transistors;
    for (const auto& [cycle, error] : a) {
        if (from_first && cycle < first)
            continue;
        auto match = b.find(cycle);
        if (match == b.end())
            continue;
        model.push_back(error);
        transistors.push_back(match->second);
        if (model.size() == count)
            break;
    }
    if (model.size() < count)
        throw MeasError("only " + std::to_string(model.size()) + " common cycles, " +
                        std::to_string(count) + " needed");

    Report report(out, err);
    report.group("comparison", [&] {
        return std::vector<Figure>{{"model_error_pct", rms_difference_pct(model, transistors)}};
    });
    return report.status();
}

}  // namespace

// ------------------------------------------------------------------------------
// Dispatch
// ------------------------------------------------------------------------------

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    if (args.empty() || (args[0] != "edges" && args[0] != "loop" && args[0] != "compare")) {
        err << usage;
        return 2;
    }

    try {
        if (args[0] == "edges")
            return run_edges(args, out, err);
        if (args[0] == "loop")
            return run_loop(args, out, err);
        return run_compare(args, out, err);
    } catch (const MeasError& error) {
        err << "bhiclk_meas: " << error.what() << "\n";
        return 2;
    }
}

}  // namespace meas
