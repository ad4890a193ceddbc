// ------------------------------------------------------------------------------
// table.h   Reader for ngspice wrdata tables
// ------------------------------------------------------------------------------
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

struct MeasError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Table {
    std::vector<double> scale;
    std::map<std::string, std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
};

// The first column must be named scale_name and may repeat but never decrease.
// Every field is checked, but only the wanted columns are kept.
Table read_table(const std::string& path, const std::string& scale_name,
                 const std::vector<std::string>& wanted);

}  // namespace meas
