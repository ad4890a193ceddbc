// ------------------------------------------------------------------------------
// test_compare.cpp   Tests of the model agreement figure
// ------------------------------------------------------------------------------
#include "test_support.h"

#include <cmath>
#include <cstdio>

using test::expect;
using test::expect_failure;
using test::expect_near;

namespace {

// Damped response to a 300 ps step, in ps
double step_response(int cycle)
{
    return 300 * std::exp(-cycle / 4.0) * std::cos(cycle / 3.0);
}

std::string write_series(const std::string& name, int first, int last, double scale)
{
    std::string text = "cycle t_ref err_ps\n";
    for (int cycle = first; cycle <= last; ++cycle) {
        char row[96];
        std::snprintf(row, sizeof row, "%d %.12e %.6f\n", cycle, 25e-9 + cycle * 20e-9,
                      scale * step_response(cycle));
        text += row;
    }
    std::string path = test::scratch(name);
    test::write_text(path, text);
    return path;
}

}  // namespace

TEST_CASE(compare_identical, "compare: identical series give 0 %")
{
    auto a = write_series("series_a.txt", 0, 29, 1.0);
    auto result = test::run_tool({"compare", a, a});
    expect(result.status == 0, "exit status 0: " + result.err);
    expect_near(result.figure("model_error_pct"), 0, 1e-9, "model error");
}

// With B = 1.4 A, rms(A - B) / rms(B) = 0.4 / 1.4, and with the files swapped
// it is 0.4 / 1, so the order of the arguments shows.
TEST_CASE(compare_scaled, "compare: B scaled by 1.4 gives 28.57 %, swapped 40 %")
{
    auto a = write_series("scaled_a.txt", 0, 29, 1.0);
    auto b = write_series("scaled_b.txt", 0, 29, 1.4);

    auto result = test::run_tool({"compare", a, b});
    expect_near(result.figure("model_error_pct"), 100 * 0.4 / 1.4, 0.01, "A against B");

    auto swapped = test::run_tool({"compare", b, a});
    expect_near(swapped.figure("model_error_pct"), 40, 0.01, "B against A");
}

TEST_CASE(compare_common_cycles, "compare: only the first 24 common cycles count")
{
    auto a = write_series("common_a.txt", 0, 29, 1.0);
    auto b = write_series("common_b.txt", 5, 60, 1.4);
    expect_near(test::run_tool({"compare", a, b}).figure("model_error_pct"), 100 * 0.4 / 1.4,
                0.01, "overlap of 25 cycles");

    // A differs from B only after its 24th common cycle
    std::string text = "cycle t_ref err_ps\n";
    for (int cycle = 0; cycle < 40; ++cycle)
        text += std::to_string(cycle) + " 0 " +
                std::to_string(cycle < 24 ? step_response(cycle) : 1000.0) + "\n";
    std::string tail = test::scratch("tail.txt");
    test::write_text(tail, text);
    auto reference = write_series("reference.txt", 0, 39, 1.0);
    expect_near(test::run_tool({"compare", tail, reference}).figure("model_error_pct"), 0, 1e-3,
                "cycles after the 24th are ignored");
    expect(test::run_tool({"compare", tail, reference, "--first", "1"})
                   .figure("model_error_pct") > 10,
           "--first 1 takes in cycle 24");

    auto short_b = write_series("short_b.txt", 10, 60, 1.0);
    expect_failure(test::run_tool({"compare", a, short_b}), "20 common cycles");
}

TEST_CASE(compare_bad_series, "compare: garbled, repeated or zero series fail")
{
    auto a = write_series("bad_a.txt", 0, 29, 1.0);

    std::string garbled = test::scratch("garbled_series.txt");
    test::write_text(garbled, "cycle t_ref err_ps\n0 0 1.0\n1 0 x\n");
    expect_failure(test::run_tool({"compare", a, garbled}), "garbled");

    std::string repeated = "cycle t_ref err_ps\n";
    for (int cycle = 0; cycle < 30; ++cycle)
        repeated += std::to_string(cycle / 2 * 2) + " 0 1.0\n";
    std::string path = test::scratch("repeated_series.txt");
    test::write_text(path, repeated);
    expect_failure(test::run_tool({"compare", a, path}), "repeated cycle");

    auto zero = write_series("zero.txt", 0, 29, 0.0);
    expect_failure(test::run_tool({"compare", a, zero}), "zero reference");

    expect_failure(test::run_tool({"compare", a}), "one file");
}

TEST_CASE(compare_loop_series, "compare: a series written by loop reads back")
{
    test::LoopSignals signals;
    signals.fb_error.assign(signals.ref_cycles, 10e-12);
    signals.fb_error[0] = 300e-12;
    std::string series = test::scratch("loop_series.txt");
    auto args = test::loop_args(test::write_loop("loop_for_series.txt", signals));
    args.insert(args.end(), {"--series", series});
    expect(test::run_tool(args).status == 0, "loop run");

    expect_near(test::run_tool({"compare", series, series}).figure("model_error_pct"), 0, 1e-9,
                "series against itself");
}
