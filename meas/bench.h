// ------------------------------------------------------------------------------
// bench.h   Presets, snapshots and entry placement of the loop bench
// ------------------------------------------------------------------------------
#pragma once

#include "table.h"

#include <map>
#include <string>
#include <vector>

namespace meas {

// ------------------------------------------------------------------------------
// ngspice ASCII raw files
// ------------------------------------------------------------------------------

// Every variable of the first plot, by its name as written (node names bare,
// currents as "vname#branch"). The scale is the first variable.
Table read_raw(const std::string& path);

// Value of a column at time t, linear between samples
double value_at(const Table& table, const std::string& name, double t);

// ".ic v(node)=value" lines for every node whose name starts with one of the
// prefixes or equals one of them, taken at time t. Currents are skipped.
std::vector<std::string> ic_lines(const Table& table, double t,
                                  const std::vector<std::string>& prefixes);

// ------------------------------------------------------------------------------
// Preset from the band fits
// ------------------------------------------------------------------------------

struct FitPoint {
    int band;
    double code;
    double f_mhz;
    double current;      // A into the ring
};

struct Preset {
    int band;
    double code;         // where the band's parabola gives the target
    double kdac_mhz;     // slope there, MHz a code
    FitPoint points[3];  // of the chosen band, ascending code
};

// Each band needs exactly three points at distinct codes. Of the bands whose
// parabola reaches the target inside their code span, the one whose code lies
// nearest the centre wins (the lower band on a tie).
Preset choose_preset(const std::vector<FitPoint>& points, double target_mhz, double centre);

// Frequency at a current or code from the three points of a band (Lagrange)
double parabola(const double x[3], const double y[3], double at);

struct Code {
    int integer;
    int fraction;        // 10 bits
};

// Nearest 1/1024 of the code, carried into the integer
Code split_code(double code);

// ------------------------------------------------------------------------------
// Frequency and entry placement
// ------------------------------------------------------------------------------

// Mean edge rate times ratio, in Hz, from the first to the last edge
double edge_frequency(const std::vector<double>& edges, double ratio);

// fb edges of the hold run after the snapshot instant, moved to the lock run's
// time (t = 0 at the snapshot) and stretched from the hold frequency to the
// target, since the lock run runs at the refined code.
std::vector<double> predicted_fb(const std::vector<double>& hold_fb, double snapshot,
                                 double f_hold, double f_target);

// Delay of the reference source for a planned error (fb minus ref, s) at the
// first predicted fb edge after earliest. receiver is the delay from the
// source to the PFD's ref input.
double ref_source_delay(const std::vector<double>& fb, double earliest, double receiver,
                        double planned_error);

// Mean delay from each source edge to the next received edge
double receiver_delay(const std::vector<double>& source, const std::vector<double>& received);

// ------------------------------------------------------------------------------
// Phase-step response
// ------------------------------------------------------------------------------

struct StepResponse {
    bool right_sign;     // the first correction moves the error toward zero
    bool slipped;        // a cycle is missing or beyond a quarter period
    double beta;         // share of the entry error removed by the first kick
};

// errors: fb minus ref per cycle from the first compare, s. At least count + 1.
StepResponse step_response(const std::vector<double>& errors, double period, size_t count);

}  // namespace meas
