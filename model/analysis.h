// ------------------------------------------------------------------------------
// analysis.h   Comparisons, jitter and series files
// ------------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace bhiclk {

// ------------------------------------------------------------------------------
// Phase-error series
// ------------------------------------------------------------------------------
// Text with one "cycle error_ps" pair a line and # comments, cycle 0 being
// the first compare after the step. Reading throws on a garbled line, a
// repeated or missing cycle, or an empty file.

std::vector<double> read_series(const std::string& path);
void write_series(const std::string& path, const std::vector<double>& error_ps, const std::string& comment);

// Model agreement: rms of the difference over `cycles` entries from entry
// `first`, as a share of the rms of the transistors' own sequence over the
// same entries, in percent. Throws if either sequence is shorter or the
// transistors' rms is zero.
double model_error_pct(const std::vector<double>& model, const std::vector<double>& transistor, size_t cycles,
                       size_t first = 0);

// ------------------------------------------------------------------------------
// Jitter
// ------------------------------------------------------------------------------
// Time-interval error of edges that should be `period` apart, with mean and
// slope removed, integrated from f_low to f_high through a Hann-windowed DFT.
// Returns the rms in seconds. The edge count is cut to a power of two.

double integrated_jitter(const std::vector<double>& edges, double period, double f_low, double f_high);

}  // namespace bhiclk
