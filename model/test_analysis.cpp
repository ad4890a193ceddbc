// ------------------------------------------------------------------------------
// test_analysis.cpp   Comparison metric, series files and jitter
// ------------------------------------------------------------------------------

#include <cmath>
#include <fstream>

#include "analysis.h"
#include "test_support.h"

using namespace bhiclk;
using namespace bhiclk::test;

namespace {

// Sampled proportional loop from a 300 ps step, e[n+1] = (1 - beta) e[n]
std::vector<double> sampled_step(double beta, int cycles) {
    std::vector<double> error;
    double e = -300;
    for (int i = 0; i < cycles; ++i) {
        error.push_back(e);
        e *= 1 - beta;
    }
    return error;
}

}  // namespace

MODEL_TEST(metric_known_answer) {
    near(model_error_pct({270, -100}, {300, -100}, 2), 100 * 30 / std::sqrt(100000.0), 1e-9, "two cycles");
    near(model_error_pct({1, 2, 3}, {1, 2, 3}, 3), 0, 1e-12, "identical");
    // normalised by the transistors' sequence, the second argument
    near(model_error_pct({0, 0}, {100, 100}, 2), 100, 1e-9, "model flat");
    near(model_error_pct({100, 100}, {50, 50}, 2), 100, 1e-9, "model doubled");
    // from the second entry, the first one left out of both sums
    near(model_error_pct({900, 270, -100}, {0, 300, -100}, 2, 1), 100 * 30 / std::sqrt(100000.0), 1e-9,
         "entry left out");
}

MODEL_TEST(metric_beta_off_by_forty_percent_fails_the_bar) {
    const auto transistor = sampled_step(0.25, 12);
    check(model_error_pct(sampled_step(0.25 * 0.6, 12), transistor, 12) > 20, "beta 40 % low passes");
    check(model_error_pct(sampled_step(0.25 * 1.4, 12), transistor, 12) > 20, "beta 40 % high passes");
    check(model_error_pct(sampled_step(0.25 * 1.1, 12), transistor, 12) < 20, "beta 10 % high fails");

    // the entry left out, as the loop bench compares
    const auto longer = sampled_step(0.25, 13);
    check(model_error_pct(sampled_step(0.25 * 0.6, 13), longer, 12, 1) > 20, "beta 40 % low passes, entry out");
    check(model_error_pct(sampled_step(0.25 * 1.4, 13), longer, 12, 1) > 20, "beta 40 % high passes, entry out");
}

MODEL_TEST(metric_rejects_short_or_empty) {
    throws([] { model_error_pct({1, 2}, {1, 2, 3}, 3); }, "short model");
    throws([] { model_error_pct({1, 2, 3}, {0, 0, 0}, 3); }, "zero reference");
    throws([] { model_error_pct({1, 2, 3}, {1, 2, 3}, 3, 1); }, "short after the first entry");
}

MODEL_TEST(series_round_trip_and_garbled) {
    const std::string folder = scratch("series");
    write_series(folder + "/a.txt", {-300, -220.5, -150.25}, "test");
    const auto series = read_series(folder + "/a.txt");
    check(series.size() == 3, "three cycles");
    near(series[1], -220.5, 1e-9, "second cycle");

    std::ofstream(folder + "/b.txt") << "0 -300\n2 -100\n";
    throws([&] { read_series(folder + "/b.txt"); }, "a missing cycle");
    std::ofstream(folder + "/c.txt") << "0 -300\n1 -2x0\n";
    throws([&] { read_series(folder + "/c.txt"); }, "a garbled number");
    std::ofstream(folder + "/d.txt") << "# nothing\n";
    throws([&] { read_series(folder + "/d.txt"); }, "an empty file");
    throws([&] { read_series(folder + "/none.txt"); }, "a missing file");
}

MODEL_TEST(jitter_of_known_patterns) {
    const double period = 2.5e-9;
    auto edges_with = [&](double amplitude, double frequency, double offset) {
        std::vector<double> edges;
        for (int i = 0; i < 65536; ++i) {
            const double t = i * period;
            edges.push_back(t * (1 + offset) + amplitude * std::sin(2 * M_PI * frequency * t));
        }
        return edges;
    };
    // 4.8828125 MHz is a whole bin of 65536 edges at 400 MHz
    near(integrated_jitter(edges_with(10e-12, 4.8828125e6, 0), period, 10e3, 25e6), 10e-12 / std::sqrt(2), 0.1e-12,
         "in band");
    check(integrated_jitter(edges_with(10e-12, 60e6, 0), period, 10e3, 25e6) < 0.2e-12, "out of band");
    check(integrated_jitter(edges_with(0, 1e6, 1e-4), period, 10e3, 25e6) < 1e-15, "frequency offset alone");
    throws([&] { integrated_jitter(std::vector<double>(10, 0.0), period, 10e3, 25e6); }, "too few edges");
}
