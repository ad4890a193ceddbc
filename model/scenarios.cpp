// ------------------------------------------------------------------------------
// scenarios.cpp   Model runs behind the bench figures
// ------------------------------------------------------------------------------

#include "scenarios.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "analysis.h"

namespace bhiclk {

namespace {

constexpr int kSettleCycles = 8;

std::vector<double> errors_after(const Loop& loop, double time, int cycles) {
    std::vector<double> errors;
    for (const Cycle& cycle : loop.cycles()) {
        if (cycle.time <= time) continue;
        if (std::isnan(cycle.error)) throw std::runtime_error("step: a cycle has no fb edge near ref");
        errors.push_back(cycle.error * 1e12);
        if (static_cast<int>(errors.size()) == cycles) break;
    }
    if (static_cast<int>(errors.size()) < cycles) throw std::runtime_error("step: too few cycles recorded");
    return errors;
}

}  // namespace

double lock_offset(const Tables& tables, const LockState& state, double temp) {
    const double code = state.code + (state.fraction >> 2) / 256.0;
    return Loop::f_out - tables.ring.frequency(state.band, code, temp);
}

// ------------------------------------------------------------------------------
// Steps
// ------------------------------------------------------------------------------

StepResult phase_step(const Tables& tables, const std::string& preload, const LockState& state,
                      double step, int cycles, double kick_scale) {
    Loop loop(tables);
    loop.options.kick_scale = kick_scale;
    StepResult result;
    result.ring_offset = lock_offset(tables, state, tables.corner_temp());
    loop.add_frequency_offset(result.ring_offset);
    loop.start_locked(preload, state);
    loop.run_cycles(kSettleCycles);

    // The edge is delayed, and stays delayed
    const double at = loop.now();
    loop.delay_reference(step);
    loop.run_cycles(cycles + 2);
    result.error_ps = errors_after(loop, at, cycles);
    return result;
}

StepResult frequency_step(const Tables& tables, const std::string& preload, const LockState& state,
                          double lsb, int cycles) {
    Loop loop(tables);
    StepResult result;
    result.ring_offset = lock_offset(tables, state, tables.corner_temp());
    loop.add_frequency_offset(result.ring_offset);
    loop.start_locked(preload, state);
    loop.run_cycles(kSettleCycles);

    const double code = state.code + state.fraction / 1024.0;
    const double at = loop.now();
    loop.add_frequency_offset(lsb * tables.ring.dac_step(state.band, code, tables.corner_temp()));
    loop.run_cycles(cycles + 2);
    result.error_ps = errors_after(loop, at, cycles);
    return result;
}

// ------------------------------------------------------------------------------
// Deterministic jitter
// ------------------------------------------------------------------------------
// The ring is offset so that each fraction is the lock point, and the time of
// every second ring edge is taken as the output clock.

JitterResult deterministic_jitter(const Tables& tables, const std::string& preload, const LockState& state,
                                  int cycles) {
    JitterResult result;
    for (int eighth = 0; eighth < 8; ++eighth) {
        const double fraction = (2 * eighth + 1) / 16.0;
        LockState at = state;
        at.fraction = static_cast<int>(std::lround(fraction * 1024));

        Loop loop(tables);
        loop.add_frequency_offset(lock_offset(tables, at, tables.corner_temp()));
        loop.start_locked(preload, at);
        loop.run_cycles(256);
        const size_t first = loop.cycles().size();
        loop.options.record_ticks = true;
        loop.run_cycles(cycles);

        const double rms = integrated_jitter(loop.tick_times, 2 / Loop::f_out, 10e3, 25e6);
        double sum = 0;
        int count = 0;
        for (size_t i = first; i < loop.cycles().size(); ++i) {
            if (std::isnan(loop.cycles()[i].error)) throw std::runtime_error("jitter: lock lost");
            sum += loop.cycles()[i].error;
            ++count;
        }
        if (rms > result.worst || eighth == 0) {
            result.worst = rms;
            result.worst_fraction = fraction;
            result.mean_error = sum / count;
        }
    }
    return result;
}

// ------------------------------------------------------------------------------
// Temperature ramp
// ------------------------------------------------------------------------------

RampResult temperature_ramp(const Tables& tables, const std::string& preload, int ki, double start_temp,
                            double duration) {
    const double other = start_temp < 0 ? 125 : -40;
    Loop loop(tables);
    const LockState state = loop.lock_state_at(start_temp, ki);
    loop.add_frequency_offset(lock_offset(tables, state, start_temp));
    loop.set_temperature(start_temp);
    loop.start_locked(preload, state);
    loop.run_cycles(64);

    RampResult result;
    for (const Cycle& cycle : loop.cycles()) result.lock_seen = result.lock_seen || cycle.lock;

    const size_t first = loop.cycles().size();
    const int hops_before = loop.band_hops();
    loop.ramp_temperature(other, duration / 2);
    loop.run_until(loop.now() + duration / 2);
    loop.ramp_temperature(start_temp, duration / 2);
    loop.run_until(loop.now() + duration / 2);

    bool lol = loop.cycles()[first - 1].lol;
    for (size_t i = first; i < loop.cycles().size(); ++i) {
        const Cycle& cycle = loop.cycles()[i];
        const double error = std::isnan(cycle.error) ? Loop::T_ref / 2 : std::abs(cycle.error);
        result.peak_error = std::max(result.peak_error, error);
        result.flagged_cycles += cycle.early || cycle.late;
        if (cycle.lol && !lol) ++result.lol_flags;
        lol = cycle.lol;
    }
    result.hops = loop.band_hops() - hops_before;
    return result;
}

// ------------------------------------------------------------------------------
// Cold start
// ------------------------------------------------------------------------------

ColdStartResult cold_start(const Tables& tables, double limit) {
    Loop loop(tables);
    const double release = 100e-9;
    loop.start_cold(release);
    ColdStartResult result;
    result.limit = limit;
    while (loop.now() < limit && !result.locked) {
        loop.run_cycles(1);
        if (loop.cycles().empty()) continue;
        const Cycle& cycle = loop.cycles().back();
        result.calibrated = result.calibrated || cycle.cal_done;
        if (cycle.cal_done && cycle.lock) {
            result.locked = true;
            result.lock_time = cycle.time - release;
        }
    }
    return result;
}

}  // namespace bhiclk
