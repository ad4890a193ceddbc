// ------------------------------------------------------------------------------
// test_noise.cpp   Phase noise from the ISF and .noise tables
// ------------------------------------------------------------------------------

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

#include "noise.h"
#include "test_support.h"

using namespace bhiclk;
using namespace bhiclk::test;

namespace {

void write(const std::string& path, const std::string& text) {
    std::ofstream file(path);
    file << text;
}

// Tables of a known ISF and node noise, the control node silent. Gamma and
// the densities are functions of the phase in cycles.
template <typename Gamma, typename White, typename FlickerP, typename FlickerN>
NoiseTables known_tables(Gamma gamma, White white, FlickerP flicker_p, FlickerN flicker_n, int kicks = 48,
                         int points = 48) {
    NoiseTables tables;
    tables.isf.qmax = 100e-15;
    tables.isf.power = 1e-3;
    for (int i = 0; i < kicks; ++i) {
        const double x = double(i) / kicks;
        tables.isf.phase.push_back(x);
        tables.isf.charge.push_back(1e-15);
        tables.isf.shift.push_back(gamma(x) * 1e-15 / tables.isf.qmax);
    }
    tables.node.frequency = {1e3, 1e9};
    tables.control.frequency = {1e3, 1e9};
    for (int j = 0; j < points; ++j) {
        const double x = double(j) / points;
        tables.node.phase.push_back(x);
        tables.node.psd["white_a2hz"].push_back({white(x), white(x)});
        tables.node.psd["flicker_p_a2hz"].push_back({flicker_p(x) * 1e6 / 1e3, flicker_p(x) * 1e6 / 1e9});
        tables.node.psd["flicker_n_a2hz"].push_back({flicker_n(x) * 1e6 / 1e3, flicker_n(x) * 1e6 / 1e9});
    }
    tables.control.phase = {0};
    for (const auto& group : control_groups) tables.control.psd[group + "_a2hz"] = {{0, 0}};
    return tables;
}

double none(double) { return 0; }

const double omega_1mhz = 2 * M_PI * 1e6;

// ASCII raw file of one noise run, densities in V/sqrt(Hz)
std::string raw_text(const std::vector<std::pair<std::string, double>>& vectors, int points = 2) {
    std::ostringstream text;
    text << "Title: test\nDate: today\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
         << "No. Variables: " << vectors.size() + 1 << "\nNo. Points: " << points << "\nVariables:\n"
         << "\t0\tfrequency\tfrequency grid=3\n";
    for (size_t i = 0; i < vectors.size(); ++i) text << "\t" << i + 1 << "\t" << vectors[i].first << "\tvoltage-density\n";
    text << "Values:\n";
    for (int point = 0; point < points; ++point) {
        text << " " << point << "\t" << std::pow(10.0, 3 + point) << "\n";
        for (const auto& vector : vectors) text << "\t" << vector.second << "\n";
    }
    return text.str();
}

}  // namespace

// ------------------------------------------------------------------------------
// Ring through the ISF
// ------------------------------------------------------------------------------

// Gamma = sin, white 1e-22 A^2/Hz into every stage, qmax 100 fC: L(1 MHz) =
// 3 * 0.5 * 1e-22 / (2 * 1e-26 * (2 pi 1e6)^2) = 1.8998e-10, -97.21 dBc/Hz
MODEL_TEST(isf_white_source_gives_known_phase_noise) {
    const auto tables = known_tables([](double x) { return std::sin(2 * M_PI * x); },
                                     [](double) { return 1e-22; }, none, none);
    near(tables.isf.gamma_rms(), std::sqrt(0.5), 0.002, "Gamma_rms of a sine");
    near(tables.isf.gamma_dc(), 0, 1e-6, "Gamma_dc of a sine");
    const double L = ring_node_psd(tables, 1e6, 800e6, 3) / 2;
    near(10 * std::log10(L), -97.21, 0.03, "L(1 MHz)");
    near(ring_node_psd(tables, 2e6, 800e6, 3), ring_node_psd(tables, 1e6, 800e6, 3) / 4, 1e-14, "white falls 6 dB an octave");
}

// The noise must meet Gamma at its own phase: Gamma = cos(2 pi x) with
// S = S0 (1 + cos 4 pi x) gives 0.75 S0 as the mean of Gamma^2 S, and the
// same noise a quarter cycle late gives 0.25 S0.
MODEL_TEST(isf_cyclostationary_noise_meets_gamma_at_its_phase) {
    const double s0 = 1e-22;
    auto gamma = [](double x) { return std::cos(2 * M_PI * x); };
    const auto aligned = known_tables(gamma, [&](double x) { return s0 * (1 + std::cos(4 * M_PI * x)); }, none, none);
    const auto shifted = known_tables(gamma, [&](double x) { return s0 * (1 - std::cos(4 * M_PI * x)); }, none, none);
    const double scale = 3 * s0 / std::pow(100e-15 * omega_1mhz, 2);
    near(ring_node_psd(aligned, 1e6, 800e6, 3) / scale, 0.75, 0.01, "aligned");
    near(ring_node_psd(shifted, 1e6, 800e6, 3) / scale, 0.25, 0.01, "a quarter cycle late");
}

// Flicker of density K/f is upconverted by Gamma_dc alone: Gamma = 0.5 +
// cos gives 3 * 0.25 * K/f / (qmax omega)^2. pfet and nfet sources are
// independent, so both together give twice one, not four times.
MODEL_TEST(isf_flicker_upconverts_by_gamma_dc) {
    const double k = 1e-16;   // A^2, so K/f is 1e-22 A^2/Hz at 1 MHz
    auto gamma = [](double x) { return 0.5 + std::cos(2 * M_PI * x); };
    auto flicker = [&](double) { return k / 1e6; };
    const auto one = known_tables(gamma, none, flicker, none);
    const auto both = known_tables(gamma, none, flicker, flicker);
    const double expected = 3 * 0.25 * (k / 1e6) / std::pow(100e-15 * omega_1mhz, 2);
    near(ring_node_psd(one, 1e6, 800e6, 3) / expected, 1, 0.01, "p side alone");
    near(ring_node_psd(both, 1e6, 800e6, 3) / expected, 2, 0.02, "p and n sides");
    near(one.isf.gamma_dc(), 0.5, 1e-3, "Gamma_dc");
}

MODEL_TEST(isf_linearity_compares_the_two_kick_sizes) {
    auto tables = known_tables([](double x) { return std::sin(2 * M_PI * x); }, [](double) { return 0.0; }, none, none);
    for (size_t i = 1; i < tables.isf.charge.size(); i += 2) {
        tables.isf.charge[i] = 2e-15;
        tables.isf.shift[i] *= 2 * 0.9;   // the large kicks 10 % short
    }
    near(tables.isf.gamma_rms(2e-15) / tables.isf.gamma_rms(1e-15), 0.9, 0.005, "large over small");
}

// ------------------------------------------------------------------------------
// Loop transfer
// ------------------------------------------------------------------------------

// Proportional only, beta small: a first-order high-pass of the ring's phase
// with its corner at beta f_ref / 2 pi, and the reference low-passed
MODEL_TEST(loop_high_pass_of_ring_noise_at_its_bandwidth) {
    const double beta = 0.01, f_ref = 50e6, corner = beta * f_ref / (2 * M_PI);
    near(vco_transfer(corner, beta, 0, f_ref), 0.5, 0.01, "ring at the corner");
    near(vco_transfer(corner / 10, beta, 0, f_ref), 0.01 / 1.01, 0.0005, "ring a decade below");
    near(reference_transfer(corner / 10, beta, 0, f_ref), 1 / 1.01, 0.002, "reference a decade below");
    check(reference_transfer(10 * corner, beta, 0, f_ref) < 0.02, "reference a decade above");

    // sampled form, |z - 1|^2 = x: |H|^2 = x / (x (1 - beta) + beta^2)
    for (double f : {corner / 3, corner, 3 * corner, 10 * corner}) {
        const double x = 2 - 2 * std::cos(2 * M_PI * f / f_ref);
        near(vco_transfer(f, beta, 0, f_ref), x / (x * (1 - beta) + beta * beta), 1e-9, "sampled form");
    }
}

// With the integral path the ring's noise falls 40 dB a decade well inside
// the loop, and the reference passes at 1
MODEL_TEST(loop_integral_path_gives_second_order_high_pass) {
    const double beta = 0.25, alpha = 0.01, f_ref = 50e6;
    near(vco_transfer(1e3, beta, alpha, f_ref) / vco_transfer(1e2, beta, alpha, f_ref), 1e4, 50, "40 dB a decade");
    near(reference_transfer(1e3, beta, alpha, f_ref), 1, 1e-4, "reference at 1 kHz");
    check(tdc_transfer(1e5, beta, alpha, f_ref) < reference_transfer(1e5, beta, alpha, f_ref),
          "TDC error only through the integral path");
}

// Flat 1e-10 rad^2/Hz from 10 kHz to 25 MHz at 800 MHz:
// sqrt(1e-10 * 24.99e6) / (2 pi 800e6) = 9.945 ps
MODEL_TEST(integrated_rms_of_a_flat_density) {
    std::vector<double> frequency, psd;
    for (int i = 0; i <= 400; ++i) {
        frequency.push_back(1e4 * std::pow(2500.0, i / 400.0));
        psd.push_back(1e-10);
    }
    near(integrated_rms(frequency, psd, 800e6) * 1e12, 9.945, 0.005, "rms jitter");
}

// Control-current noise S_I becomes kvco^2 S_I / f^2 of ring phase
MODEL_TEST(control_noise_through_kvco) {
    auto tables = known_tables([](double) { return 0.0; }, none, none, none);
    tables.control.psd["dac_a2hz"] = {{1e-22, 1e-22}};
    LoopSettings loop{0.25, 0.01, 50e6, 800e6, 2e12, 10e-12};
    const NoiseSpectra spectra = phase_noise(tables, loop, 1e6, 2e6, 10);
    near(spectra.open.at("dac").front() / (4e24 * 1e-22 / 1e12), 1, 1e-6, "open loop at 1 MHz");
    near(spectra.open.at("bias").front(), 0, 1e-30, "a silent source");
}

// ------------------------------------------------------------------------------
// Raw files and tables
// ------------------------------------------------------------------------------

// Generators are squared and summed by group; the flicker part is kept apart
MODEL_TEST(noise_raw_groups_square_and_sum_generators) {
    const std::string folder = scratch("noise_raw");
    write(folder + "/run", raw_text({{"inoise_spectrum", 1},
                                     {"onoise.m.xheld.xdac.m1.msky130_fd_pr__nfet_01v8", std::sqrt(5e-22)},
                                     {"onoise.m.xheld.xdac.m1.msky130_fd_pr__nfet_01v8.id", 2e-11},
                                     {"onoise.m.xheld.xdac.m1.msky130_fd_pr__nfet_01v8.1overf", 1e-11},
                                     {"onoise.m.xheld.xbias.m2.msky130_fd_pr__pfet_01v8", 3e-11},
                                     {"onoise.m.xheld.xbias.m2.msky130_fd_pr__pfet_01v8.id", 3e-11},
                                     {"onoise_rl", 1e-12},
                                     {"onoise_rl_thermal", 1e-12},
                                     {"onoise_spectrum", 1}}));
    const NoiseRun run = read_noise_raw(folder + "/run");
    near(run.frequency[1], 1e4, 1e-6, "second frequency");
    auto power = group_power(run, control_group);
    near(power["dac"][0] / 5e-22, 1, 1e-9, "dac total");
    near(power["dac.flicker"][0] / 1e-22, 1, 1e-9, "dac flicker");
    near(power["bias"][0] / 9e-22, 1, 1e-9, "bias total");
    near(power["other"][0] / 1e-24, 1, 1e-9, "top-level resistor");
    auto node = group_power(run, node_group);
    near(node["p"][0] / 9e-22, 1, 1e-9, "pfet side");
    near(node["n"][0] / (5e-22 + 1e-24), 1, 1e-9, "nfet side and the resistor");
}

MODEL_TEST(noise_raw_truncated_or_garbled_fails) {
    const std::string folder = scratch("noise_raw_bad");
    const std::string good = raw_text({{"onoise.m.x1.m1", 1e-11}, {"onoise.m.x1.m1.id", 1e-11}});
    write(folder + "/short", good.substr(0, good.size() - 12));
    write(folder + "/garbled", std::string(good).replace(good.rfind("1e-11"), 5, "1e-1x"));
    std::string other = good;
    other.replace(other.find("Noise Spectral Density Curves"), 29, "Integrated Noise");
    write(folder + "/integrated", other);
    throws([&] { read_noise_raw(folder + "/short"); }, "a truncated raw file");
    throws([&] { read_noise_raw(folder + "/garbled"); }, "a garbled value");
    throws([&] { read_noise_raw(folder + "/integrated"); }, "the integrated-noise plot");
    throws([&] { read_noise_raw(folder + "/absent"); }, "a missing raw file");
}

MODEL_TEST(noise_tables_missing_or_garbled_fail) {
    const std::string folder = scratch("noise_tables");
    std::ostringstream isf;
    isf << "charge_c qmax_c power_w phase shift_rad\n";
    for (int i = 0; i < 24; ++i) isf << "3e-15 1.2e-13 0.003 " << i / 24.0 << " 0.01\n";
    write(folder + "/isf.tbl", isf.str());
    write(folder + "/node_noise.tbl", "phase f_hz white_a2hz flicker_p_a2hz flicker_n_a2hz\n0 1e3 1e-23 1e-20 1e-21\n0 1e9 1e-23 1e-26 1e-27\n");
    throws([&] { NoiseTables::load(folder); }, "no control_noise.tbl");

    write(folder + "/control_noise.tbl",
          "phase f_hz ring_a2hz dac_a2hz bias_a2hz v2i_a2hz pump_a2hz other_a2hz\n0 1e3 1 1 1 1 1 1\n0 1e9 1 1 1 1 1 x\n");
    throws([&] { NoiseTables::load(folder); }, "a garbled control row");

    write(folder + "/control_noise.tbl",
          "phase f_hz ring_a2hz dac_a2hz bias_a2hz v2i_a2hz pump_a2hz other_a2hz\n0 1e3 1 1 1 1 1 1\n0 1e9 1 1 1 1 1 1\n");
    NoiseTables::load(folder);

    write(folder + "/isf.tbl", "charge_c qmax_c power_w phase shift_rad\n3e-15 1.2e-13 0.003 0.1 0.01\n");
    throws([&] { NoiseTables::load(folder); }, "fewer than 20 kicks");
}

MODEL_TEST(noise_tables_need_clean_deck_logs) {
    const std::string folder = scratch("noise_logs");
    std::ostringstream isf;
    isf << "isf_qmax_c = 1.2e-13\nisf_lane_power_w = 0.003\n";
    for (int i = 0; i < 24; ++i) isf << "isf 3e-15 " << i / 24.0 << " 0.01\n";
    write(folder + "/isf_unfinished.log", isf.str());
    write(folder + "/noise.log", "noise_failures 0\n");
    throws([&] { write_noise_tables(folder + "/isf_unfinished.log", folder + "/noise.log", folder, folder + "/out"); },
           "an ISF log without its failure count");
    write(folder + "/isf.log", isf.str() + "isf_failures 0\n");
    throws([&] { write_noise_tables(folder + "/isf.log", folder + "/noise.log", folder, folder + "/out"); },
           "a noise log without phase points");
}

// Deck logs and raw files to tables: the node's white and flicker parts by
// device type, the ring's control noise from the control node and the rail's
// starving devices together, every other block from the control node alone
MODEL_TEST(noise_tables_from_deck_output) {
    const std::string folder = scratch("noise_decks");
    std::ostringstream isf;
    isf << "isf_qmax_c = 1.2e-13\nisf_lane_power_w = 0.003\n";
    for (int i = 0; i < 24; ++i) isf << "isf " << (i % 2 ? "6e-15 " : "3e-15 ") << i / 24.0 << " " << 0.01 * (i % 2 + 1) << "\n";
    isf << "isf_failures 0\n";
    write(folder + "/isf.log", isf.str());

    std::ostringstream noise;
    for (int j = 0; j < 4; ++j) noise << "noise_phase " << j << " " << j / 4.0 << " 0.5 1.1 0 1.1 1.09\n";
    noise << "noise_failures 0\n";
    write(folder + "/noise.log", noise.str());

    const std::string pfet = "onoise.m.xheld.xring.x1.xpi.msky130_fd_pr__pfet_01v8";
    const std::string nfet = "onoise.m.xheld.xring.x1.xni.msky130_fd_pr__nfet_01v8";
    for (int j = 0; j < 4; ++j)
        write(folder + "/pn_noise_node" + std::to_string(j),
              raw_text({{pfet, 5e-11}, {pfet + ".id", 3e-11}, {pfet + ".1overf", 4e-11},
                        {nfet, 2e-11}, {nfet + ".id", 2e-11}, {nfet + ".1overf", 0.0}}));
    const std::string starving = "onoise.m.xheld.xring.x2.xps.msky130_fd_pr__pfet_01v8_lvt";
    write(folder + "/pn_noise_rail0", raw_text({{starving, 1e-11}, {starving + ".id", 1e-11}, {pfet, 7e-11}, {pfet + ".id", 7e-11}}));
    const std::string diode = "onoise.m.xheld.xring.xpd.msky130_fd_pr__pfet_01v8_lvt";
    const std::string unit = "onoise.m.xheld.xdac.xu1.msky130_fd_pr__nfet_01v8";
    write(folder + "/pn_noise_ictl0", raw_text({{diode, 2e-11}, {diode + ".id", 2e-11}, {unit, 3e-11}, {unit + ".1overf", 3e-11}}));

    write_noise_tables(folder + "/isf.log", folder + "/noise.log", folder, folder + "/out");
    const NoiseTables tables = NoiseTables::load(folder + "/out");
    near(tables.isf.qmax, 1.2e-13, 1e-20, "qmax");
    near(tables.isf.gamma_per_charge(0.5), 0.01 / 3e-15, 1e6, "a small kick's Gamma over charge");
    near(tables.node.at("white_a2hz", 0.25, 1e3) / (9e-22 + 4e-22), 1, 1e-9, "node white");
    near(tables.node.at("flicker_p_a2hz", 0.25, 1e3) / 16e-22, 1, 1e-9, "node pfet flicker");
    near(tables.node.at("flicker_n_a2hz", 0.25, 1e3), 0, 1e-30, "node nfet flicker");
    near(tables.control.mean("ring_a2hz", 1e3) / (1e-22 + 4e-22), 1, 1e-9, "ring from rail and control node");
    near(tables.control.mean("dac_a2hz", 1e3) / 9e-22, 1, 1e-9, "DAC");
    near(tables.control.mean("bias_a2hz", 1e3), 0, 1e-30, "bias silent");
    check(tables.control.phase.size() == 1, "one control phase point");

    std::remove((folder + "/pn_noise_ictl0").c_str());
    throws([&] { write_noise_tables(folder + "/isf.log", folder + "/noise.log", folder, folder + "/out"); },
           "a rail run without its control run");
}
