// ------------------------------------------------------------------------------
// loop.h   Phase error, lock, spur and power of the loop
// ------------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <optional>
#include <vector>

namespace meas {

// ------------------------------------------------------------------------------
// Phase error per reference cycle
// ------------------------------------------------------------------------------

struct Cycle {
    long index;       // number of the ref rising edge in the file, from 0
    double t_ref;     // s
    double error;     // t_fb - t_ref, s, positive when fb is late
};

// The nearest fb edge pairs with each ref edge. Where fb has edges on one side
// only (the start or end of a run), that edge must lie within half a ref
// period, so a stopped fb never pairs with an edge cycles away.
std::vector<Cycle> phase_errors(const std::vector<double>& ref_edges,
                                const std::vector<double>& fb_edges);

// Position in cycles from which |error| stays within window to the end, for at
// least minimum_run cycles. Empty when the loop never settles that long.
std::optional<size_t> settle_position(const std::vector<Cycle>& cycles, double window,
                                      size_t minimum_run);

// ------------------------------------------------------------------------------
// Lock window
// ------------------------------------------------------------------------------

// The window is the last count reference edges of the run that lie at least
// half a period before its end, so fb has had time to answer each of them.
// Every one of them must have a measured cycle, or the call fails: fb that
// stops low or sticks high can never shorten or shift the window. start is the
// ref edge before the first of them and end the last one.
struct LockWindow {
    size_t first;
    double start;
    double end;
};

LockWindow lock_window(const std::vector<Cycle>& cycles, const std::vector<double>& ref_edges,
                       double t_end, size_t count);

// Output edges are counted in (start, end], a span of exactly the lock window's
// length. start is put midway between the out edges around the window's first
// ref edge, so an out edge that sits on a ref edge cannot be lost or counted twice.
// Where out has no edge on one side of that ref edge, the lock window is used as it is.
struct CountWindow {
    double start;
    double end;
};

CountWindow count_window(const std::vector<double>& out_edges, const LockWindow& window);

std::vector<double> edges_between(const std::vector<double>& edges, double start, double end);

// ------------------------------------------------------------------------------
// Spur, power and comparison
// ------------------------------------------------------------------------------

double mean_period(const std::vector<double>& edges);

double spur_dbc(const std::vector<double>& out_edges, double f_ref);

double mean_over(const std::vector<double>& time, const std::vector<double>& value,
                 double start, double end);

double rms_difference_pct(const std::vector<double>& a, const std::vector<double>& b);

}  // namespace meas
