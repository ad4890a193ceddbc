// ------------------------------------------------------------------------------
// cli.h   Subcommands of bhiclk_meas
// ------------------------------------------------------------------------------
#pragma once

#include <iosfwd>
#include <string>
#include <vector>

namespace meas {

// Figures go to out as "name = number" lines and every message goes to err.
// The return value is the exit status.
int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace meas
