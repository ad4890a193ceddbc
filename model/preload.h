// ------------------------------------------------------------------------------
// preload.h   Lock-state preload template
// ------------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace bhiclk {

struct PreloadError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct PreloadEntry {
    std::string path;    // below bhiclk_ctrl, for example integrator.accumulator
    int64_t value;
    int line;
};

// Integer expression with + - * / % << >> & | ^ ~ and parentheses. Throws
// PreloadError on anything else, on division by zero and on a trailing token.
int64_t evaluate_expression(const std::string& text);

// Lines "<path> <expression>", # comments. Every {name} must be in values.
std::vector<PreloadEntry> read_preload(const std::string& path,
                                       const std::map<std::string, int64_t>& values);

}  // namespace bhiclk
