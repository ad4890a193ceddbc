// ------------------------------------------------------------------------------
// preload.h   Lock-state preload lists for the co-simulated logic
// ------------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>

namespace meas {

// Integer expression with + - * / % << >> & | ^ ~, parentheses, decimal or 0x
// numbers and {name} variables; / rounds down. Unknown names, division by
// zero, negative shifts and trailing text fail.
long long evaluate(const std::string& expression, const std::map<std::string, long long>& variables);

// Each line of a template is "path expression", with # comments. The result
// holds "path value" lines with decimal values, which the shim masks to each
// register's width.
std::string expand_preload(const std::string& text, const std::map<std::string, long long>& variables,
                           const std::string& source);

}  // namespace meas
