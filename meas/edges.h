// ------------------------------------------------------------------------------
// edges.h   Threshold crossings of a sampled waveform
// ------------------------------------------------------------------------------
#pragma once

#include <vector>

namespace meas {

enum class Slope { rise, fall };

// A sample at or above the threshold counts as high. Each crossing is
// interpolated linearly between the two samples that straddle it.
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double threshold, Slope slope);

}  // namespace meas
