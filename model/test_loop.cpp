// ------------------------------------------------------------------------------
// test_loop.cpp   Event loop, preload and steps on the nominal tables
// ------------------------------------------------------------------------------

#include <cmath>
#include <fstream>

#include "analysis.h"
#include "loop.h"
#include "preload.h"
#include "scenarios.h"
#include "test_support.h"

using namespace bhiclk;
using namespace bhiclk::test;

// ------------------------------------------------------------------------------
// Preload
// ------------------------------------------------------------------------------

MODEL_TEST(expression_known_answers) {
    check(evaluate_expression("(1 << 12) | (3 << 6) | (9 << 2) | 1") == 4325, "control word");
    check(evaluate_expression("7 - 2 * 3") == 1, "precedence");
    check(evaluate_expression("(110 << 10) | 512") == 113152, "accumulator");
    check(evaluate_expression("-16 * (8 - 9)") == 16, "unary minus");
    check(evaluate_expression("0x1F & 6") == 6, "hex");
    check(evaluate_expression("1000 >> 2") == 250, "shift right");
    throws([] { evaluate_expression("3 +"); }, "a dangling operator");
    throws([] { evaluate_expression("4 / 0"); }, "division by zero");
    throws([] { evaluate_expression("2 x"); }, "a trailing word");
}

MODEL_TEST(preload_unknown_name_or_placeholder_fails) {
    const std::string folder = scratch("preload");
    std::ofstream(folder + "/unknown.preload") << "integrator.no_such_flop 1\n";
    std::ofstream(folder + "/placeholder.preload") << "integrator.accumulator {gain}\n";
    std::ofstream(folder + "/empty.preload") << "# nothing\n";
    std::ofstream(folder + "/wide.preload") << "pfd_en 2\n";
    const Tables tables = Tables::nominal();
    for (const char* name : {"unknown", "placeholder", "empty", "wide"}) {
        Loop loop(tables);
        throws([&] { loop.start_locked(folder + "/" + name + ".preload", loop.lock_state()); }, name);
    }
    Loop loop(tables);
    throws([&] { loop.start_locked(folder + "/none.preload", loop.lock_state()); }, "a missing template");
}

MODEL_TEST(lock_state_from_nominal_tables) {
    const Tables tables = Tables::nominal();
    Loop loop(tables);
    const LockState state = loop.lock_state();
    check(state.band == 3, "band 3 holds 800 MHz nearest the window centre");
    check(state.code == 110 || (state.code == 109 && state.fraction > 1020), "code 110");
    check(state.trim == 0, "trim of a TDC with no offset");
}

// ------------------------------------------------------------------------------
// Ring and divider
// ------------------------------------------------------------------------------

MODEL_TEST(free_running_ring_gives_the_fb_period) {
    const Tables tables = Tables::nominal();
    Loop loop(tables);
    LockState state = loop.lock_state();
    loop.start_locked(preload_template(), state);

    // bypass at band 5, code 64, with the delta-sigma idle
    loop.write_register(1, (5 << 8) | 64);
    loop.write_register(0, 0x1000);
    loop.run_cycles(4);
    check(loop.outputs().band == 5 && loop.outputs().dac == 64 && !loop.outputs().pfd_en, "bypass outputs");

    loop.options.record_ticks = true;
    loop.run_cycles(20);
    const auto& ticks = loop.tick_times;
    check(ticks.size() > 100, "ring edges recorded");
    const double fb_period = 8 * (ticks.back() - ticks.front()) / (ticks.size() - 1);
    const double f = tables.ring.frequency(5, 64, 27);
    near(fb_period, 16 / f, 1e-15, "fb period is 16 ring periods");
}

// ------------------------------------------------------------------------------
// Loop response
// ------------------------------------------------------------------------------

MODEL_TEST(start_in_lock_holds_zero_error) {
    const Tables tables = Tables::nominal();
    Loop loop(tables);
    const LockState state = loop.lock_state();
    loop.add_frequency_offset(lock_offset(tables, state, 27));
    loop.start_locked(preload_template(), state);
    loop.run_cycles(40);
    double worst = 0;
    for (const Cycle& cycle : loop.cycles()) {
        check(!std::isnan(cycle.error), "every cycle has an fb edge");
        worst = std::max(worst, std::abs(cycle.error));
    }
    check(worst < 15e-12, "error within one TDC step and a half");
    check(loop.outputs().pfd_en, "tracking");
}

MODEL_TEST(known_kick_gives_the_phase_step) {
    const Tables tables = Tables::nominal();
    Loop probe(tables);
    // mid fraction, so the small integral step makes no borrow in the code
    LockState state = probe.lock_state();
    state.fraction = 512;
    const auto result = phase_step(tables, preload_template(), state, 100e-12, 3);
    near(result.error_ps[0], -100, 2, "entry error, ref delayed");
    // one kick removes beta = 0.25 of it; the integral path adds well under a picosecond
    near(result.error_ps[1], -75, 2, "after one kick");
    // the dither moves the phase by up to one quantum (about 6 ps) a cycle
    near(result.error_ps[2], -56.25, 7, "after two kicks");
}

MODEL_TEST(phase_step_lands_on_the_entry_error) {
    const Tables tables = Tables::nominal();
    Loop probe(tables);
    LockState state = probe.lock_state();
    state.fraction = 512;
    for (double entry : {-327.7e-12, -271.3e-12}) {
        const auto result = phase_step_from(tables, preload_template(), state, entry, 4, 300e-12);
        near(result.error_ps[0], entry * 1e12, 0.05, "first compare");
        // the planned 300 ps step starts near zero error, so the step moves by the entry's own offset
        near(result.step * 1e12, -entry * 1e12, 6, "step size");
    }
}

MODEL_TEST(model_with_beta_off_by_forty_percent_fails_the_bar) {
    const Tables tables = Tables::nominal();
    Loop probe(tables);
    const LockState state = probe.lock_state();
    const auto reference = phase_step(tables, preload_template(), state, 300e-12, 12).error_ps;
    const auto low = phase_step(tables, preload_template(), state, 300e-12, 12, 0.6).error_ps;
    const auto high = phase_step(tables, preload_template(), state, 300e-12, 12, 1.4).error_ps;
    check(model_error_pct(low, reference, 12) > 20, "beta 40 % low passes the 20 % bar");
    check(model_error_pct(high, reference, 12) > 20, "beta 40 % high passes the 20 % bar");
}

MODEL_TEST(temperature_ramp_moves_the_ring) {
    const Tables tables = Tables::nominal();
    Loop loop(tables);
    loop.start_locked(preload_template(), loop.lock_state());
    loop.write_register(0, 0x1000);
    loop.run_cycles(2);
    const double cold = tables.ring.frequency(3, loop.outputs().dac, 27);
    loop.ramp_temperature(125, 1e-6);
    loop.run_cycles(60);
    near(loop.ring_frequency(), tables.ring.frequency(3, loop.outputs().dac, 125), 1, "at the hot end");
    check(loop.ring_frequency() < cold, "slower hot");
}

// ------------------------------------------------------------------------------
// Worst of two ramps, in both orders
// ------------------------------------------------------------------------------

MODEL_TEST(worst_ramp_in_both_orders) {
    RampResult cold, hot;
    cold.ran = hot.ran = cold.lock_seen = hot.lock_seen = true;
    cold.peak_error = 90e-12; cold.hops = 3; cold.lol_flags = 0;
    hot.peak_error = 120e-12; hot.hops = 1; hot.lol_flags = 2;
    for (const auto& worst : {worst_of(cold, hot), worst_of(hot, cold)}) {
        near(worst.peak_error, 120e-12, 1e-18, "larger peak");
        check(worst.hops == 1, "fewer hops");
        check(worst.lol_flags == 2, "more lol flags");
        check(worst.ran, "both ran");
    }
    hot.ran = false;
    check(!worst_of(cold, hot).ran && !worst_of(hot, cold).ran, "a ramp that did not run");
}

// ------------------------------------------------------------------------------
// Cold start on the nominal tables
// ------------------------------------------------------------------------------

MODEL_TEST(cold_start_calibrates_and_locks_on_nominal_tables) {
    const Tables tables = Tables::nominal();
    const ColdStartResult result = cold_start(tables, 9, 27, 60e-6);
    check(result.calibrated && result.locked && !result.failed, "calibrated and locked");
    check(result.lock_time > 2e-6 && result.lock_time < 60e-6, "lock time in range");
}

MODEL_TEST(cold_start_from_track_calibrates_and_locks) {
    const Tables tables = Tables::nominal();
    const ColdStartResult result = cold_start(tables, 9, 27, 60e-6, 1);
    check(result.calibrated && result.locked && !result.failed, "calibrated and locked");
    check(result.lock_time > 2e-6 && result.lock_time < 60e-6, "lock time in range");
}

// ------------------------------------------------------------------------------
// Acquisition through cycle slips, both directions
// ------------------------------------------------------------------------------
// A 2 % ring step is beyond what the proportional path holds, so the loop
// slips cycles, and the range flags must pull the code the right way.

MODEL_TEST(acquires_a_two_percent_step_both_ways) {
    const Tables tables = Tables::nominal();
    for (double sign : {+1.0, -1.0}) {
        Loop loop(tables);
        LockState state = loop.lock_state();
        state.fraction = 512;
        loop.add_frequency_offset(lock_offset(tables, state, 27));
        loop.start_locked(preload_template(), state);
        loop.run_cycles(8);
        loop.add_frequency_offset(sign * 16e6);
        loop.run_cycles(600);
        double worst = 0;
        for (size_t i = loop.cycles().size() - 32; i < loop.cycles().size(); ++i) {
            const double error = loop.cycles()[i].error;
            check(!std::isnan(error), "fb near ref at the end");
            worst = std::max(worst, std::abs(error));
        }
        check(worst < 40e-12, sign > 0 ? "relocked after a step up" : "relocked after a step down");
        check(sign > 0 ? loop.outputs().dac < state.code - 4 : loop.outputs().dac > state.code + 4,
              "code moved against the step");
    }
}
