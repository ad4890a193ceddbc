// ------------------------------------------------------------------------------
// test_tables.cpp   Table reading and interpolation
// ------------------------------------------------------------------------------

#include <cmath>
#include <fstream>

#include "tables.h"
#include "test_support.h"

using namespace bhiclk;
using namespace bhiclk::test;

namespace {

// Nominal law of Tables::nominal, K = 180, eps = 0.69, 800 MHz at code 110 in band 3
double nominal_frequency(int band, double code, double temp) {
    const double g3 = 800e6 / std::pow(290.0, 0.69);
    return std::pow(1.2, -(temp - 27) / 165) * g3 * std::pow(1.12, band - 3) * std::pow(180 + code, 0.69);
}

void write(const std::string& path, const std::string& text) {
    std::ofstream file(path);
    file << text;
}

std::string saved_nominal(const std::string& name) {
    const std::string folder = scratch(name);
    Tables::nominal().save(folder);
    return folder;
}

}  // namespace

// ------------------------------------------------------------------------------
// Ring
// ------------------------------------------------------------------------------

MODEL_TEST(ring_table_point_and_between_points) {
    const Tables tables = Tables::load(saved_nominal("ring_points"));
    near(tables.ring.frequency(3, 64, 27), nominal_frequency(3, 64, 27), 1, "at a table point");
    // between codes 64 and 128 the power law is kept exactly, a straight line in code is not
    near(tables.ring.frequency(3, 96, 27), nominal_frequency(3, 96, 27), 1, "between codes");
    near(tables.ring.frequency(5, 200, 27), nominal_frequency(5, 200, 27), 1, "another band");
    near(tables.ring.sensitivity(3, 96, 27), 0.69, 1e-6, "eps");
    near(tables.ring.dac_step(3, 110, 27), 0.69 * 800e6 / 290, 2e3, "Kdac at the lock code");
}

MODEL_TEST(ring_table_temperature) {
    const Tables tables = Tables::load(saved_nominal("ring_temperature"));
    near(tables.ring.frequency(3, 110, -40), nominal_frequency(3, 110, -40), 1, "cold end");
    near(tables.ring.frequency(3, 110, 125), nominal_frequency(3, 110, 125), 1, "hot end");
    near(tables.ring.frequency(3, 110, 76), nominal_frequency(3, 110, 76), 1, "between 27 and 125");
    check(tables.ring.frequency(3, 110, 125) < tables.ring.frequency(3, 110, -40), "drift direction");
}

// ------------------------------------------------------------------------------
// Proportional path, TDC and hops
// ------------------------------------------------------------------------------

MODEL_TEST(kick_table_sign_and_gain) {
    const Tables tables = Tables::load(saved_nominal("kick"));
    near(tables.kick.moved(100e-12, 110, 27), -25e-12, 1e-15, "fb late moves earlier");
    near(tables.kick.moved(-100e-12, 110, 27), 25e-12, 1e-15, "fb early moves later");
    near(tables.kick.beta(110, 27), 0.25, 1e-9, "beta");
    near(tables.kick.moved(2000e-12, 110, 27), -(75e-12 + 0.085 * 1700e-12), 1e-15, "end slope continues");
}

MODEL_TEST(kick_table_taken_from_its_zero_error_point) {
    const std::string folder = saved_nominal("kick_offset");
    write(folder + "/kick.tbl",
          "temp_c code error_ps moved_ps\n"
          "27 110 -300 91\n27 110 -100 41\n27 110 0 16\n27 110 100 -9\n27 110 300 -59\n");
    const Tables tables = Tables::load(folder);
    near(tables.kick.moved(0, 110, 27), 0, 1e-15, "zero error");
    near(tables.kick.moved(100e-12, 110, 27), -25e-12, 1e-15, "fb late moves earlier");
    near(tables.kick.moved(-300e-12, 110, 27), 75e-12, 1e-15, "fb early moves later");
    near(tables.kick.beta(110, 27), 0.25, 1e-9, "beta");
}

MODEL_TEST(tdc_table_transfer) {
    const Tables tables = Tables::load(saved_nominal("tdc"));
    check(tables.tdc.count_at(0) == 8, "zero error gives 8");
    check(tables.tdc.count_at(10e-12) == 9, "one step late");
    check(tables.tdc.count_at(-20e-12) == 6, "two steps early");
    check(tables.tdc.count_at(500e-12) == 16 && tables.tdc.count_at(-500e-12) == 0, "saturation");
    near(tables.tdc.step(), 10e-12, 0.3e-12, "step");
    near(tables.tdc.offset(), 0, 1e-12, "offset");
    check(tables.tdc.late_at(90e-12) && !tables.tdc.late_at(70e-12), "late flag");
    check(tables.tdc.early_at(-90e-12) && !tables.tdc.early_at(-70e-12), "early flag");
}

MODEL_TEST(hop_table_direction_both_orders) {
    HopTable hop;
    hop.entries = {{27, 3, 4, 12e-12}, {27, 4, 3, -7e-12}};
    near(hop.moved(2, 3, 27), 12e-12, 1e-18, "up");
    near(hop.moved(5, 4, 27), -7e-12, 1e-18, "down");
    hop.entries = {{27, 4, 3, -7e-12}, {27, 3, 4, 12e-12}};
    near(hop.moved(2, 3, 27), 12e-12, 1e-18, "up, listed second");
    near(hop.moved(5, 4, 27), -7e-12, 1e-18, "down, listed first");
}

// ------------------------------------------------------------------------------
// Bad files
// ------------------------------------------------------------------------------

MODEL_TEST(missing_table_fails) {
    const std::string folder = saved_nominal("missing");
    std::remove((folder + "/kick.tbl").c_str());
    throws([&] { Tables::load(folder); }, "missing kick.tbl");
}

MODEL_TEST(folder_without_hops_loads_and_a_hop_throws) {
    const std::string folder = saved_nominal("nohop");
    std::remove((folder + "/hop.tbl").c_str());
    const Tables tables = Tables::load(folder);
    throws([&] { tables.hop.moved(3, 4, 27); }, "a hop with no hop table");
    throws([&] { tables.hop.moved(4, 3, 27); }, "a hop down with no hop table");
}

MODEL_TEST(garbled_tables_fail) {
    const std::string folder = saved_nominal("garbled");
    write(folder + "/tdc.tbl", "error_ps count early late\n0 8 0 0\n10 nine 0 0\n");
    throws([&] { Tables::load(folder); }, "a word for a number");

    Tables::nominal().save(folder);
    write(folder + "/ring.tbl", "temp_c band code f_mhz\n27 3 0 600\n");
    throws([&] { Tables::load(folder); }, "a wrong header");

    Tables::nominal().save(folder);
    write(folder + "/kick.tbl", "temp_c code error_ps moved_ps\n27 110 100\n");
    throws([&] { Tables::load(folder); }, "a short row");

    Tables::nominal().save(folder);
    write(folder + "/blocks.tbl", "corner_temp_c 27\n");
    throws([&] { Tables::load(folder); }, "missing scalars");

    Tables::nominal().save(folder);
    write(folder + "/tdc.tbl", "error_ps count early late\n-10 7 0 0\n0 8 0 0\n10 9 0 0\n");
    throws([&] { Tables::load(folder); }, "flags that never switch");
}
