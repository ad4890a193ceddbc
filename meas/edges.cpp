// ------------------------------------------------------------------------------
// edges.cpp   Threshold crossings of a sampled waveform
// ------------------------------------------------------------------------------
#include "edges.h"

#include <cstddef>

namespace meas {

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double threshold, Slope slope)
{
    std::vector<double> found;
    for (size_t i = 1; i < time.size(); ++i) {
        bool was_high = value[i - 1] >= threshold;
        bool is_high = value[i] >= threshold;
        if (was_high == is_high || is_high != (slope == Slope::rise))
            continue;

        // Repeated time points at a breakpoint give a zero-width step
        double t0 = time[i - 1], t1 = time[i];
        double v0 = value[i - 1], v1 = value[i];
        found.push_back(t1 == t0 ? t0 : t0 + (threshold - v0) * (t1 - t0) / (v1 - v0));
    }
    return found;
}

}  // namespace meas
