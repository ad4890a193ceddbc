// ------------------------------------------------------------------------------
// tables.h   Block tables of the loop model
// ------------------------------------------------------------------------------
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace bhiclk {

// ------------------------------------------------------------------------------
// Table files
// ------------------------------------------------------------------------------
// Every table is a text file in one folder. Lines starting with # are
// comments. The first other line names the columns, which must be exactly the
// ones the loader asks for, and every following line holds one number for
// each column. A missing file, a wrong header, a short or long row or a field
// that is not a number throws TableError naming the file and line.

struct TableError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

using Rows = std::vector<std::vector<double>>;

Rows read_rows(const std::string& path, const std::vector<std::string>& columns);

// ------------------------------------------------------------------------------
// Ring and DAC: ring.tbl (temp_c band code ictl_ua f_mhz)
// ------------------------------------------------------------------------------
// Frequency against the control current Ictl that the DAC code gives, in
// each band at each temperature. Between codes the current is linear in code,
// and ln f is a quadratic in ln Ictl through the three nearest codes, which
// holds the ring law f = g_band Ictl^eps exactly and follows a slow change of
// eps along the band.

struct RingTable {
    struct Point {
        double code;
        double ictl;   // A
        double f;      // Hz
    };
    std::vector<double> temps;                         // ascending, C
    std::map<int, std::map<int, std::vector<Point>>> points;   // [temp index][band], by code

    double control_current(int band, double code, double temp) const;
    double frequency(int band, double code, double temp) const;
    double sensitivity(int band, double code, double temp) const;   // eps = d ln f / d ln Ictl
    double dac_step(int band, double code, double temp) const;      // Kdac, Hz a code
    bool has_band(int band) const;
};

RingTable load_ring(const std::string& path);

// ------------------------------------------------------------------------------
// Proportional path: kick.tbl (temp_c code error_ps moved_ps)
// ------------------------------------------------------------------------------
// fb phase moved by one PFD pulse, against the PFD input error t_fb - t_ref,
// taken at the window edges (two codes) and both temperature ends. Beyond the
// last error the end slope continues, as a clipped V2I keeps its current.
//
// Each curve is used relative to its own value at zero error, so the static
// kick of the PFD's reset pulse (a few ps) is left out.

struct KickTable {
    std::vector<double> temps;
    std::vector<double> codes;
    std::map<std::pair<int, int>, std::vector<std::pair<double, double>>> curves;   // [temp, code]

    double moved(double error, double code, double temp) const;   // s
    double beta(double code, double temp) const;                   // -d moved / d error near 0
};

// ------------------------------------------------------------------------------
// TDC: tdc.tbl (error_ps count early late)
// ------------------------------------------------------------------------------
// Thermometer count and range flags against t_fb - t_ref at the TDC pins. The
// count is interpolated between listed errors and rounded, so a sweep finer
// than the step keeps the table's own steps and offset.

struct TdcTable {
    std::vector<double> error;   // s, ascending
    std::vector<int>    count;
    std::vector<int>    early;
    std::vector<int>    late;
    double early_threshold = 0;  // s, flags from the table's switching points
    double late_threshold  = 0;

    int  count_at(double error) const;
    bool early_at(double error) const { return error < early_threshold; }
    bool late_at(double error) const { return error > late_threshold; }
    double step() const;          // Delta, s, fit over the unsaturated points
    double offset() const;        // input error that gives count 8, s
};

// ------------------------------------------------------------------------------
// Band hops: hop.tbl (temp_c from_band to_band from_code to_code moved_ps)
// ------------------------------------------------------------------------------
// fb phase moved by the transient of a hop, beyond the ideal step between the
// two settled frequencies, on bias, DAC and ring transistors. The file may be
// left out of a folder for runs that make no hop, and a hop then throws.

struct HopTable {
    struct Entry {
        double temp;
        int from_band;
        int to_band;
        double moved;   // s
    };
    std::vector<Entry> entries;

    double moved(int from_band, int to_band, double temp) const;
};

// ------------------------------------------------------------------------------
// Scalars: blocks.tbl (name value), with SI units in the name
// ------------------------------------------------------------------------------

struct Scalars {
    std::map<std::string, double> values;
    double get(const std::string& name) const;
    void set(const std::string& name, double value);
};

// ------------------------------------------------------------------------------
// All tables of one corner
// ------------------------------------------------------------------------------

struct Tables {
    RingTable ring;
    KickTable kick;
    TdcTable  tdc;
    HopTable  hop;
    Scalars   scalars;

    double corner_temp() const { return scalars.get("corner_temp_c"); }

    static Tables load(const std::string& folder);
    void save(const std::string& folder) const;

    // Targets of the architecture (K = 180, eps = 0.69, band step 1.12, beta
    // 0.25, TDC step 10 ps, flags at 80 ps), for tests and the logic bench
    static Tables nominal();
};

}  // namespace bhiclk
