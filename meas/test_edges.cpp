// ------------------------------------------------------------------------------
// test_edges.cpp   Tests of threshold crossings
// ------------------------------------------------------------------------------
#include "edges.h"
#include "test_support.h"

#include <sstream>

using meas::crossings;
using meas::Slope;
using test::expect;
using test::expect_near;

// A 1 ns ramp up and down, read at a quarter of the swing, puts the rising
// crossing at 0.25 ns and the falling one at 1.75 ns, so a swapped slope shows.
TEST_CASE(edges_rise_and_fall, "edges: rising and falling crossings of a triangle")
{
    std::vector<double> time = {0, 1e-9, 2e-9};
    std::vector<double> value = {0, 1.8, 0};

    auto rising = crossings(time, value, 0.45, Slope::rise);
    auto falling = crossings(time, value, 0.45, Slope::fall);
    expect(rising.size() == 1 && falling.size() == 1, "one crossing each way");
    expect_near(rising[0] * 1e12, 250, 1e-6, "rising crossing, ps");
    expect_near(falling[0] * 1e12, 1750, 1e-6, "falling crossing, ps");
}

TEST_CASE(edges_repeated_time, "edges: step at a repeated time point")
{
    std::vector<double> time = {0, 1e-9, 1e-9, 2e-9};
    std::vector<double> value = {0, 0, 1.8, 1.8};

    auto rising = crossings(time, value, 0.9, Slope::rise);
    expect(rising.size() == 1, "one crossing");
    expect_near(rising[0] * 1e12, 1000, 1e-6, "crossing, ps");
}

TEST_CASE(edges_sample_on_threshold, "edges: sample exactly on the threshold counts once")
{
    std::vector<double> time = {0, 1e-9, 2e-9, 3e-9};
    std::vector<double> value = {0, 0.9, 1.8, 0};

    auto rising = crossings(time, value, 0.9, Slope::rise);
    expect(rising.size() == 1, "one crossing");
    expect_near(rising[0] * 1e12, 1000, 1e-6, "crossing, ps");
}

TEST_CASE(edges_command, "edges: subcommand prints each crossing")
{
    test::Waveform wave = test::clock({1e-9, 3e-9}, 1e-9);
    std::string path = test::scratch("edges.txt");
    test::write_wrdata(path, {"v(x1.osc#branch)"}, {wave}, 5e-9);

    auto listed = [&](const std::string& slope) {
        auto result = test::run_tool({"edges", path, "v(x1.osc#branch)", "0.9", slope});
        expect(result.status == 0, "exit status 0");
        std::vector<double> times;
        std::istringstream lines(result.out);
        std::string name, equals;
        double t = 0;
        while (lines >> name >> equals >> t) {
            expect(name == "edge_time_s", "figure name " + name);
            times.push_back(t);
        }
        expect(times.size() == 2, slope + ": two crossings");
        return times;
    };

    auto rising = listed("rise");
    expect_near(rising[0] * 1e12, 1000, 0.01, "first rising edge, ps");
    expect_near(rising[1] * 1e12, 3000, 0.01, "second rising edge, ps");

    auto falling = listed("fall");
    expect_near(falling[0] * 1e12, 2000, 0.01, "first falling edge, ps");
    expect_near(falling[1] * 1e12, 4000, 0.01, "second falling edge, ps");
}
