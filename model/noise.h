// ------------------------------------------------------------------------------
// noise.h   Phase noise from the ISF and .noise tables
// ------------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "tables.h"

namespace bhiclk {

// ------------------------------------------------------------------------------
// ngspice noise runs
// ------------------------------------------------------------------------------
// One ASCII raw file written after a noise run with per-device summaries.
// Every vector other than the frequency is kept as written, a density in
// V/sqrt(Hz), which the benches' 1 V/A sensors make A/sqrt(Hz). A missing file,
// a plot other than the noise spectra, a short or garbled value list throws.

struct NoiseRun {
    std::vector<double> frequency;                         // Hz
    std::map<std::string, std::vector<double>> density;    // by vector name
};

NoiseRun read_noise_raw(const std::string& path);

// Power densities of a run in A^2/Hz at each frequency, summed over the
// device generators of each group. The group of a device is chosen by
// `classify`, and an empty group name leaves the device out. Each group's
// flicker part (1overf generators) is also kept under "GROUP.flicker".
using GroupOf = std::string (*)(const std::string& device);
std::map<std::string, std::vector<double>> group_power(const NoiseRun& run, GroupOf classify);

// Groups of the benches' runs: the stage node (pfet and nfet apart), the
// rail (starving devices only) and the control node (by block)
std::string node_group(const std::string& device);
std::string rail_group(const std::string& device);
std::string control_group(const std::string& device);

// ------------------------------------------------------------------------------
// Noise tables
// ------------------------------------------------------------------------------
// isf.tbl (charge_c qmax_c power_w phase shift_rad): one row a kick, the
// phase in cycles from the rise of n1 through mid-swing, the shift positive
// for an earlier edge, with the charge swing of n1 and the lane's power.
//
// node_noise.tbl (phase f_hz white_a2hz flicker_p_a2hz flicker_n_a2hz):
// current noise into the held stage node n1 at each phase point.
//
// control_noise.tbl (phase f_hz ring_a2hz dac_a2hz bias_a2hz v2i_a2hz
// pump_a2hz other_a2hz): current noise into the held control node and, for
// the ring, the starving devices' noise into the held rail, by block.

struct IsfTable {
    std::vector<double> phase;    // cycles, ascending
    std::vector<double> charge;   // C
    std::vector<double> shift;    // rad
    double qmax  = 0;             // C
    double power = 0;             // W, one lane of bias, DAC and ring

    double gamma_per_charge(double phase) const;   // rad/C, periodic linear
    double gamma_rms() const;                      // on qmax, every kick
    double gamma_dc() const;
    double gamma_rms(double charge) const;         // kicks of one size only
};

struct SpectrumTable {
    std::vector<double> phase;                                   // ascending
    std::vector<double> frequency;                               // ascending, shared by every phase
    std::map<std::string, std::vector<std::vector<double>>> psd;  // [column][phase][frequency]

    // Log-log in frequency, linear and periodic in phase
    double at(const std::string& column, double phase, double f) const;
    double mean(const std::string& column, double f) const;      // over the phase points
};

struct NoiseTables {
    IsfTable isf;
    SpectrumTable node;
    SpectrumTable control;

    static NoiseTables load(const std::string& folder);
};

extern const std::vector<std::string> control_groups;   // ring dac bias v2i pump other

// isf.tbl, node_noise.tbl and control_noise.tbl from the logs and raw files
// of the decks
void write_noise_tables(const std::string& isf_log, const std::string& noise_log, const std::string& runs,
                        const std::string& folder);

// ------------------------------------------------------------------------------
// Phase noise
// ------------------------------------------------------------------------------
// Phase densities are single-sided, rad^2/Hz at the 800 MHz output, and
// L(f) = S_phi / 2. Every figure is an estimate from the ISF and .noise, not
// from a periodic noise analysis.

struct LoopSettings {
    double beta;
    double alpha;
    double f_ref;
    double f_out;
    double kvco;                 // Hz/A, ring frequency against control current
    double tdc_step;             // s
    double reference_dbc = -150; // assumed reference floor at f_ref, dBc/Hz
    int stages = 3;
};

// Free-running ring from the node sources through the ISF, white and
// flicker, summed over the stages
double ring_node_psd(const NoiseTables& tables, double f, double f_out, int stages);

// Sampled loop of one update a reference cycle, proportional beta at once
// and the integral alpha a cycle later. |H|^2 of the output phase against the
// ring's own phase (high-pass), the reference phase (low-pass) and the TDC
// quantization error (integral path only).
double vco_transfer(double f, double beta, double alpha, double f_ref);
double reference_transfer(double f, double beta, double alpha, double f_ref);
double tdc_transfer(double f, double beta, double alpha, double f_ref);

struct NoiseSpectra {
    std::vector<double> frequency;
    std::vector<std::string> sources;                      // in print order
    std::map<std::string, std::vector<double>> open;       // free-running ring, rad^2/Hz
    std::map<std::string, std::vector<double>> closed;     // at the output in lock
};

NoiseSpectra phase_noise(const NoiseTables& tables, const LoopSettings& loop, double f_low, double f_high,
                         int points_a_decade);

// rms jitter in s of a closed-loop density over its whole grid
double integrated_rms(const std::vector<double>& frequency, const std::vector<double>& psd, double f_out);

}  // namespace bhiclk
