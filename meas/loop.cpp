// ------------------------------------------------------------------------------
// loop.cpp   Phase error, lock, spur and power of the loop
// ------------------------------------------------------------------------------
#include "loop.h"

#include "table.h"

#include <algorithm>
#include <cmath>
#include <complex>

namespace meas {

// ------------------------------------------------------------------------------
// Phase error per reference cycle
// ------------------------------------------------------------------------------

std::vector<Cycle> phase_errors(const std::vector<double>& ref_edges,
                                const std::vector<double>& fb_edges)
{
    double half = ref_edges.size() > 1
        ? 0.5 * (ref_edges.back() - ref_edges.front()) / static_cast<double>(ref_edges.size() - 1) : 0;

    std::vector<Cycle> cycles;
    for (size_t k = 0; k < ref_edges.size(); ++k) {
        double t_ref = ref_edges[k];
        auto after = std::lower_bound(fb_edges.begin(), fb_edges.end(), t_ref);
        bool has_after = after != fb_edges.end();
        bool has_before = after != fb_edges.begin();

        // With fb on one side only, the edge must lie within half a period
        double t_fb;
        if (has_after && has_before)
            t_fb = (t_ref - *(after - 1) < *after - t_ref) ? *(after - 1) : *after;
        else if (has_after && (*after == t_ref || *after - t_ref < half))
            t_fb = *after;
        else if (has_before && t_ref - *(after - 1) < half)
            t_fb = *(after - 1);
        else
            continue;
        cycles.push_back({static_cast<long>(k), t_ref, t_fb - t_ref});
    }
    return cycles;
}

std::optional<size_t> settle_position(const std::vector<Cycle>& cycles, double window,
                                      size_t minimum_run)
{
    size_t position = cycles.size();
    while (position > 0 && std::fabs(cycles[position - 1].error) <= window)
        --position;

    if (cycles.size() - position < std::max<size_t>(minimum_run, 1))
        return std::nullopt;
    return position;
}

// ------------------------------------------------------------------------------
// Lock window
// ------------------------------------------------------------------------------

LockWindow lock_window(const std::vector<Cycle>& cycles, const std::vector<double>& ref_edges,
                       double t_end, size_t count)
{
    if (count == 0 || ref_edges.size() < count + 1)
        throw MeasError("only " + std::to_string(ref_edges.size()) + " reference edges, " +
                        std::to_string(count + 1) + " needed");

    double period = (ref_edges.back() - ref_edges.front()) / static_cast<double>(ref_edges.size() - 1);
    size_t last = ref_edges.size();
    while (last > 0 && ref_edges[last - 1] > t_end - period / 2)
        --last;
    if (last < count + 1)
        throw MeasError("the run ends too soon after its last reference edges");

    size_t opening = last - count - 1;
    size_t first = cycles.size();
    for (size_t k = opening + 1; k < last; ++k) {
        auto found = std::find_if(cycles.begin(), cycles.end(),
                                  [k](const Cycle& cycle) { return cycle.index == static_cast<long>(k); });
        if (found == cycles.end() || std::fabs(found->error) >= period / 2)
            throw MeasError("the reference edge at " + std::to_string(1e9 * ref_edges[k]) +
                            " ns in the lock window has no fb edge");
        if (k == opening + 1)
            first = static_cast<size_t>(found - cycles.begin());
    }
    if (first + count != cycles.size() && cycles[first + count - 1].index != static_cast<long>(last - 1))
        throw MeasError("the measured cycles of the lock window are not contiguous");

    return {first, ref_edges[opening], ref_edges[last - 1]};
}

CountWindow count_window(const std::vector<double>& out_edges, const LockWindow& window)
{
    auto after = std::upper_bound(out_edges.begin(), out_edges.end(), window.start);
    if (after == out_edges.begin() || after == out_edges.end())
        return {window.start, window.end};

    double start = 0.5 * (*(after - 1) + *after);
    return {start, start + (window.end - window.start)};
}

std::vector<double> edges_between(const std::vector<double>& edges, double start, double end)
{
    auto first = std::upper_bound(edges.begin(), edges.end(), start);
    auto last = std::upper_bound(edges.begin(), edges.end(), end);
    return std::vector<double>(first, last);
}

// ------------------------------------------------------------------------------
// Spur, power and comparison
// ------------------------------------------------------------------------------

double mean_period(const std::vector<double>& edges)
{
    if (edges.size() < 2)
        throw MeasError("fewer than two out edges in the lock window");
    return (edges.back() - edges.front()) / static_cast<double>(edges.size() - 1);
}

// The out edges are fitted by a straight line t = a + T k. The residue of each
// edge is its phase, 2 pi (t - a - T k) / T, sampled at the edge time. Over an
// integer number of reference periods the DFT bin at f_ref gives the peak
// deviation phi_p, and the narrowband sideband is phi_p / 2.
double spur_dbc(const std::vector<double>& out_edges, double f_ref)
{
    const double pi = std::acos(-1.0);
    const size_t n = out_edges.size();
    if (n < 8)
        throw MeasError("too few out edges for the spur");

    // Least-squares line
    double k_mean = 0.5 * static_cast<double>(n - 1);
    double t_mean = 0;
    for (double t : out_edges)
        t_mean += t;
    t_mean /= static_cast<double>(n);

    double covariance = 0, variance = 0;
    for (size_t k = 0; k < n; ++k) {
        covariance += (k - k_mean) * (out_edges[k] - t_mean);
        variance += (k - k_mean) * (k - k_mean);
    }
    double period = covariance / variance;
    double offset = t_mean - period * k_mean;

    // DFT bin at f_ref
    std::complex<double> bin = 0;
    for (size_t k = 0; k < n; ++k) {
        double phase = 2 * pi * (out_edges[k] - offset - period * k) / period;
        bin += phase * std::polar(1.0, -2 * pi * f_ref * out_edges[k]);
    }
    double phi_peak = 2 * std::abs(bin) / static_cast<double>(n);

    return 20 * std::log10(phi_peak / 2);
}

// Trapezoidal mean of a piecewise-linear waveform over [start, end]
double mean_over(const std::vector<double>& time, const std::vector<double>& value,
                 double start, double end)
{
    if (!(end > start))
        throw MeasError("empty averaging interval");
    if (time.empty() || time.front() > start || time.back() < end)
        throw MeasError("the data do not cover the averaging interval");

    double area = 0;
    for (size_t i = 1; i < time.size(); ++i) {
        double t0 = time[i - 1], t1 = time[i];
        if (t1 <= start || t0 >= end || t1 == t0)
            continue;

        double slope = (value[i] - value[i - 1]) / (t1 - t0);
        double a = std::max(t0, start), b = std::min(t1, end);
        double va = value[i - 1] + slope * (a - t0);
        double vb = value[i - 1] + slope * (b - t0);
        area += 0.5 * (va + vb) * (b - a);
    }
    return area / (end - start);
}

// rms(a - b) / rms(b), in percent
double rms_difference_pct(const std::vector<double>& a, const std::vector<double>& b)
{
    if (a.size() != b.size() || a.empty())
        throw MeasError("series of unequal or zero length");

    double difference = 0, reference = 0;
    for (size_t k = 0; k < a.size(); ++k) {
        difference += (a[k] - b[k]) * (a[k] - b[k]);
        reference += b[k] * b[k];
    }
    if (reference == 0)
        throw MeasError("the reference series is zero throughout");
    return 100 * std::sqrt(difference / reference);
}

}  // namespace meas
