// ------------------------------------------------------------------------------
// equations.h   Loop equations of bhiclk, one place
// ------------------------------------------------------------------------------
#pragma once

#include <cmath>

#include "tables.h"

namespace bhiclk::equations {

// ------------------------------------------------------------------------------
// Ring, f(band, code, T)
// ------------------------------------------------------------------------------
// f = g_band (K + c)^eps, read from the ring table as f against Ictl(c), so
// that the measured DAC steps and the ring's own eps are both kept.

inline double ring_frequency(const RingTable& ring, int band, double code, double T) {
    return ring.frequency(band, code, T);
}

// ------------------------------------------------------------------------------
// Proportional path
// ------------------------------------------------------------------------------
// beta = eps gm Icp Rp / Ictl, the share of the error e removed by one kick,
// so a kick moves fb by -beta e. The kick table holds the moved phase itself.
// A phase moved on fb by `moved` is a ring phase of -moved f, spread over the
// pulse as a frequency step.

inline double kick_frequency(double moved, double f, double duration) {
    return -moved * f / duration;
}

// ------------------------------------------------------------------------------
// Integral path
// ------------------------------------------------------------------------------
// alpha = 2^-KI Kdac T_ref / (Delta f_out)

inline double integral_gain(int KI, double Kdac, double T_ref, double Delta, double f_out) {
    return std::ldexp(1.0, -KI) * Kdac * T_ref / (Delta * f_out);
}

// ------------------------------------------------------------------------------
// Sampled loop
// ------------------------------------------------------------------------------

inline double bandwidth(double beta, double f_ref) { return beta * f_ref / (2 * M_PI); }

inline double damping(double beta, double alpha) { return beta / (2 * std::sqrt(alpha)); }

// Phase of one DAC LSB held for a time, the delta-sigma quantum
inline double phase_quantum(double Kdac, double held, double f_out) { return Kdac * held / f_out; }

}  // namespace bhiclk::equations
