// ------------------------------------------------------------------------------
// test_scenarios.cpp   Temperature ramp with hops on nominal tables
// ------------------------------------------------------------------------------

#include <cmath>

#include "loop.h"
#include "scenarios.h"
#include "test_support.h"

using namespace bhiclk;
using namespace bhiclk::test;

namespace {

// Nominal ring whose band current ratio moves with temperature by
// d ln r / d ln Ictl = slope along the 800 MHz codes (drift D = 1.2)
Tables moving_ratio(double slope) {
    Tables tables = Tables::nominal();
    const double per_degree = -slope * std::log(1.2) / 165;
    for (size_t t = 0; t < tables.ring.temps.size(); ++t)
        for (auto& [band, points] : tables.ring.points[static_cast<int>(t)])
            for (auto& point : points) point.f *= std::exp(per_degree * (tables.ring.temps[t] - 27) * (band - 3));
    return tables;
}

}  // namespace

// ------------------------------------------------------------------------------
// Ramp from each end
// ------------------------------------------------------------------------------
// The ratio moves at the slope that HOPTC holds after reset, 36/1024, so each
// hop lands inside the 1.1 MHz budget and the ramp keeps lock.

MODEL_TEST(ramp_with_a_moving_band_ratio) {
    const Tables tables = moving_ratio(36.0 / 1024);
    const RampResult cold = temperature_ramp(tables, 9, -40);
    const RampResult hot = temperature_ramp(tables, 9, 125);
    const RampResult worst = worst_of(cold, hot);
    check(worst.ran, "both ramps ran");
    check(worst.hops >= 1, "a hop in each ramp");
    check(worst.lol_flags == 0, "no lol");
    check(worst.peak_error <= 150e-12, "peak within 150 ps, " + std::to_string(worst.peak_error * 1e12) + " ps");
}
