// ------------------------------------------------------------------------------
// scenarios.h   Model runs behind the bench figures
// ------------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "loop.h"
#include "tables.h"

namespace bhiclk {

// Ring offset that puts (band, code + fraction) at exactly 800 MHz, so a
// preload taken from another source starts in lock
double lock_offset(const Tables& tables, const LockState& state, double temp);

// ------------------------------------------------------------------------------
// Steps, started in lock
// ------------------------------------------------------------------------------
// Eight cycles in lock, then the step, then `cycles` records. Entry 0 is the
// first compare after the step, in ps, t_fb - t_ref.

struct StepResult {
    std::vector<double> error_ps;
    double ring_offset = 0;   // Hz, from lock_offset
};

StepResult phase_step(const Tables& tables, const std::string& preload, const LockState& state,
                      double step, int cycles, double kick_scale = 1.0);
StepResult frequency_step(const Tables& tables, const std::string& preload, const LockState& state,
                          double lsb, int cycles);

// ------------------------------------------------------------------------------
// Deterministic jitter, 10 kHz to 25 MHz, over eight fractions
// ------------------------------------------------------------------------------

struct JitterResult {
    double worst = 0;           // s rms
    double worst_fraction = 0;  // of one LSB
    double mean_error = 0;      // s, mean phase error at the worst fraction
};

JitterResult deterministic_jitter(const Tables& tables, const std::string& preload, const LockState& state,
                                  int cycles = 8192);

// ------------------------------------------------------------------------------
// Temperature ramp, start to the other end and back in 1 ms
// ------------------------------------------------------------------------------

struct RampResult {
    double peak_error = 0;   // s, a cycle with no fb edge near ref counts as half a period
    int hops = 0;
    int lol_flags = 0;       // rising edges of lol
    int flagged_cycles = 0;  // cycles with a range flag
    bool lock_seen = false;  // lock asserted before the ramp started
};

RampResult temperature_ramp(const Tables& tables, const std::string& preload, int ki, double start_temp,
                            double duration = 1e-3);

// ------------------------------------------------------------------------------
// Cold start
// ------------------------------------------------------------------------------

struct ColdStartResult {
    bool calibrated = false;
    bool locked = false;
    double lock_time = 0;    // s, from reset release to lock with cal_done
    double limit = 100e-6;
};

ColdStartResult cold_start(const Tables& tables, double limit = 100e-6);

}  // namespace bhiclk
