// ------------------------------------------------------------------------------
// test_bench.cpp   Tests of presets, snapshots, entry placement and preloads
// ------------------------------------------------------------------------------
#include "bench.h"
#include "cli.h"
#include "preload.h"
#include "test_support.h"

#include <cmath>
#include <functional>
#include <sstream>
#include <string>

using test::expect;
using test::expect_near;

namespace {

// Band b runs at 700 + 45 b + 0.8 (code - 107) MHz, a straight line
std::string fit_lines(int bands, double step_mhz = 0.8)
{
    std::string text = "some ngspice chatter\n";
    for (int band = 0; band < bands; ++band)
        for (int code : {75, 107, 139}) {
            double f = 700 + 45 * band + step_mhz * (code - 107);
            char line[128];
            std::snprintf(line, sizeof line, "fit %d %d %.9e %.6e\n", band, code, 4 / (f * 1e6),
                          50e-6 + 1e-6 * code);
            text += line;
        }
    return text;
}

std::vector<std::string> preset_args(const std::string& path)
{
    return {"preset", path, "--target-mhz", "800", "--centre", "107", "--settle-ref-ns", "3",
            "--settle-error-ps", "700", "--source-rise-ps", "100"};
}

bool throws(const std::function<void()>& body)
{
    try {
        body();
    } catch (const meas::MeasError&) {
        return true;
    }
    return false;
}

std::string raw_text()
{
    return "Title: test\nDate: today\nPlotname: Transient Analysis\nFlags: real\n"
           "No. Variables: 4\nNo. Points: 3\nVariables:\n"
           "\t0\ttime\ttime\n\t1\tv(xana.xring.n1)\tvoltage\n\t2\tv(fb)\tvoltage\n"
           "\t3\ti(vana)\tcurrent\nValues:\n"
           " 0\t0.0\n\t0.0\n\t1.8\n\t-1e-3\n"
           " 1\t1e-9\n\t1.0\n\t0.9\n\t-1e-3\n"
           " 2\t2e-9\n\t2.0\n\t0.0\n\t-1e-3\n";
}

}  // namespace

// ------------------------------------------------------------------------------
// Preset
// ------------------------------------------------------------------------------

TEST_CASE(preset_known_answer, "preset: band 2 reaches 800 MHz at code 119.5, band 3 only below 75")
{
    // Band 2 gives 790 MHz at 107, so 800 at 119.5; band 3 gives 835 at 107, so 800 at 63.25
    std::string path = test::scratch("fits.txt");
    test::write_text(path, fit_lines(8));
    auto result = test::run_tool(preset_args(path));

    expect(result.status == 0, "status 0: " + result.err);
    expect_near(result.figure("preset_band"), 2, 0, "band 2");
    expect_near(result.figure("preset_code"), 119.5, 1e-3, "code");
    expect_near(result.figure("kdac_mhz"), 0.8, 1e-4, "MHz a code, not twice it");
    expect_near(result.figure("preset_integer"), 119, 0, "integer");
    expect_near(result.figure("preset_fraction"), 512, 0, "fraction");
    expect_near(result.figure("fit_f1"), 790, 1e-3, "middle point of band 2, MHz");

    // 16 - 0.8 GHz x 3.75 ns = 13 cycles of phase
    expect_near(result.figure("settle_start_phase"), 13, 1e-6, "ring phase at t = 0");
}

TEST_CASE(preset_order, "preset: the nearer band wins whichever band is listed first")
{
    std::vector<meas::FitPoint> points;
    for (int band : {5, 4})
        for (double code : {139.0, 75.0, 107.0})
            points.push_back({band, code, (band == 4 ? 770 : 810) + 0.5 * (code - 107), 1e-4});
    auto preset = meas::choose_preset(points, 800, 107);
    expect(preset.band == 5, "band 5 at code 87 is nearer than band 4 at 167 (out of span)");
    expect_near(preset.code, 87, 1e-6, "code");
    expect(preset.points[0].code == 75 && preset.points[2].code == 139, "points sorted by code");
}

TEST_CASE(preset_bad_fits, "preset: a failed, missing or garbled fit point fails")
{
    std::string failed = fit_lines(8);
    failed.replace(failed.find("fit 3 107 "), 0, "");
    failed += "fit 6 75 -1 -1\n";
    std::string path = test::scratch("fits_failed.txt");
    test::write_text(path, failed);
    test::expect_failure(test::run_tool(preset_args(path)), "a -1 period");

    std::string garbled = test::scratch("fits_garbled.txt");
    test::write_text(garbled, fit_lines(2) + "fit 2 75 4e-9\n");
    test::expect_failure(test::run_tool(preset_args(garbled)), "short fit line");

    std::string missing = test::scratch("fits_missing.txt");
    test::write_text(missing, "fit 0 75 5e-9 1e-4\nfit 0 107 4.9e-9 1e-4\n");
    test::expect_failure(test::run_tool(preset_args(missing)), "band with two points");

    test::expect_failure(test::run_tool(preset_args(test::scratch("no_such_file"))), "no file");

    std::string none = test::scratch("fits_none.txt");
    test::write_text(none, fit_lines(1));
    test::expect_failure(test::run_tool(preset_args(none)), "no band reaches 800 MHz");
}

TEST_CASE(split_code_carry, "split_code: 118.9999 carries to 119 + 0, 118.25 is 118 + 256")
{
    auto carried = meas::split_code(118.9999);
    expect(carried.integer == 119 && carried.fraction == 0, "carry into the integer");
    auto quarter = meas::split_code(118.25);
    expect(quarter.integer == 118 && quarter.fraction == 256, "quarter code");
    expect(throws([] { meas::split_code(-0.5); }), "negative code fails");
    expect(throws([] { meas::split_code(256.2); }), "code above 255 fails");
}

// ------------------------------------------------------------------------------
// Entry placement
// ------------------------------------------------------------------------------

TEST_CASE(entry_stretch, "predicted_fb: 801 MHz in hold stretches edges by 801/800 after the snapshot")
{
    std::vector<double> hold = {50e-9, 70e-9, 90e-9};
    auto edges = meas::predicted_fb(hold, 66e-9, 801e6, 800e6);
    expect(edges.size() == 2, "edges after the snapshot only");
    expect_near(edges[0] * 1e9, 4 * 801.0 / 800, 1e-9, "first edge, ns");
    expect_near(edges[1] * 1e9, 24 * 801.0 / 800, 1e-9, "second edge, ns");
}

TEST_CASE(entry_delay, "ref_source_delay: ref placed before fb by the receiver, later for a -300 ps plan")
{
    std::vector<double> fb = {1e-9, 4e-9, 24e-9};
    double lock = meas::ref_source_delay(fb, 2e-9, 170e-12, 0);
    expect_near(lock * 1e12, 4000 - 170, 1e-6, "zero error, ps");
    double step = meas::ref_source_delay(fb, 2e-9, 170e-12, -300e-12);
    expect_near(step * 1e12, 4000 - 170 + 300, 1e-6, "ref 300 ps late, ps");
    expect(throws([&] { meas::ref_source_delay(fb, 30e-9, 170e-12, 0); }), "no edge late enough");
}

TEST_CASE(entry_receiver, "receiver_delay: 120 ps mean, a missing received edge fails")
{
    std::vector<double> source = {5e-9, 25e-9, 45e-9};
    std::vector<double> received = {5.1e-9, 25.14e-9, 45.12e-9};
    expect_near(meas::receiver_delay(source, received) * 1e12, 120, 1e-6, "mean delay, ps");
    std::vector<double> gap = {5.1e-9, 45.12e-9};
    expect(throws([&] { meas::receiver_delay(source, gap); }), "source edge without a received edge");
}

TEST_CASE(entry_frequency, "edge_frequency: 16 x 50 MHz is 800 MHz")
{
    expect_near(meas::edge_frequency({0, 20e-9, 40e-9, 60e-9}, 16) * 1e-6, 800, 1e-9, "MHz");
    expect(throws([] { meas::edge_frequency({0, 20e-9}, 16); }), "two edges fail");
}

// ------------------------------------------------------------------------------
// Step response
// ------------------------------------------------------------------------------

TEST_CASE(step_known, "step_response: -300 to -225 ps is the right sign, beta 0.25, no slip")
{
    std::vector<double> errors = {-300e-12, -225e-12, -170e-12, -130e-12};
    auto response = meas::step_response(errors, 20e-9, 3);
    expect(response.right_sign, "toward zero");
    expect_near(response.beta, 0.25, 1e-9, "beta");
    expect(!response.slipped, "no slip");
}

TEST_CASE(step_wrong_sign, "step_response: an error that grows or overshoots past the mirror is wrong")
{
    expect(!meas::step_response({-300e-12, -360e-12}, 20e-9, 1).right_sign, "grows");
    expect(!meas::step_response({300e-12, 360e-12}, 20e-9, 1).right_sign, "grows, positive");
    expect(!meas::step_response({300e-12, -320e-12}, 20e-9, 1).right_sign, "overshoots");
    expect(meas::step_response({300e-12, -100e-12}, 20e-9, 1).right_sign, "crosses but shrinks");
}

TEST_CASE(step_slip, "step_response: a cycle beyond a quarter period or missing is a slip")
{
    expect(meas::step_response({-300e-12, -200e-12, -5.2e-9}, 20e-9, 2).slipped, "5.2 ns");
    expect(meas::step_response({-300e-12, -200e-12}, 20e-9, 2).slipped, "too few cycles");
    expect(throws([] { meas::step_response({0, 0}, 20e-9, 1); }), "zero entry error");
}

// ------------------------------------------------------------------------------
// Raw files and snapshots
// ------------------------------------------------------------------------------

TEST_CASE(raw_snapshot, "ic_lines: node values at 1.5 ns, currents skipped, v() stripped")
{
    std::string path = test::scratch("snap.raw");
    test::write_text(path, raw_text());
    auto table = meas::read_raw(path);
    auto lines = meas::ic_lines(table, 1.5e-9, {"xana.xring.", "fb"});
    expect(lines.size() == 2, "two nodes");
    expect(lines[0] == ".ic v(fb)=0.45", "fb interpolated: " + lines[0]);
    expect(lines[1] == ".ic v(xana.xring.n1)=1.5", "ring node: " + lines[1]);
    expect(throws([&] { meas::ic_lines(table, 1.5e-9, {"xana.xdiv."}); }), "prefix that matches nothing");
    expect(throws([&] { meas::ic_lines(table, 3e-9, {"fb"}); }), "time outside the data");
}

TEST_CASE(raw_garbled, "read_raw: short, garbled or binary files fail")
{
    std::string text = raw_text();
    std::string short_path = test::scratch("short.raw");
    test::write_text(short_path, text.substr(0, text.size() - 8));
    expect(throws([&] { meas::read_raw(short_path); }), "ends early");

    std::string garbled = text;
    garbled.replace(garbled.find("0.9"), 3, "0.x");
    std::string garbled_path = test::scratch("garbled.raw");
    test::write_text(garbled_path, garbled);
    expect(throws([&] { meas::read_raw(garbled_path); }), "garbled number");

    std::string binary = text;
    binary.replace(binary.find("Values:"), 7, "Binary:");
    std::string binary_path = test::scratch("binary.raw");
    test::write_text(binary_path, binary);
    expect(throws([&] { meas::read_raw(binary_path); }), "binary values");
    expect(throws([] { meas::read_raw("/nonexistent.raw"); }), "missing file");
}

// ------------------------------------------------------------------------------
// Preload templates
// ------------------------------------------------------------------------------

TEST_CASE(preload_expressions, "evaluate: precedence, shifts, hex and rounding down")
{
    std::map<std::string, long long> vars = {{"code", 118}, {"fraction", 941}, {"trim", -3}};
    expect(meas::evaluate("{code}*16384 + {fraction}*16", vars) == 118 * 16384 + 941 * 16, "sum of products");
    expect(meas::evaluate("({code} << 10) | {fraction}", vars) == (118 << 10 | 941), "shift and or");
    expect(meas::evaluate("{fraction}/4", vars) == 235, "941 / 4 rounds down to 235");
    expect(meas::evaluate("{trim}/2", vars) == -2, "-3 / 2 rounds down to -2");
    expect(meas::evaluate("0x10 - 1", vars) == 15, "hex");
    expect(throws([&] { meas::evaluate("{band}", vars); }), "unknown variable");
    expect(throws([&] { meas::evaluate("1 / 0", vars); }), "division by zero");
    expect(throws([&] { meas::evaluate("3 4", vars); }), "trailing text");
    expect(throws([&] { meas::evaluate("(3", vars); }), "missing parenthesis");
}

TEST_CASE(preload_command, "preload: a later template overrides, a trim code of -0.1875 steps is -3 sixteenths")
{
    std::string lock = test::scratch("lock.preload");
    std::string hold = test::scratch("hold.preload");
    test::write_text(lock, "# lock\nregs.mode 1\nregs.trim_offset {trim}\nacc {code}*16384 + {fraction}*16\n");
    test::write_text(hold, "regs.mode 2\n");
    std::ostringstream out, err;
    int status = meas::run({"preload", lock, hold, "--band", "4", "--code", "118", "--fraction", "941",
                            "--trim-lsb", "-0.1875", "--ki", "9"}, out, err);
    expect(status == 0, "status 0: " + err.str());
    expect(out.str() == "regs.mode 1\nregs.trim_offset -3\nacc " + std::to_string(118 * 16384 + 941 * 16) +
                            "\nregs.mode 2\n", "expanded text: " + out.str());

    std::ostringstream out2, err2;
    status = meas::run({"preload", lock, "--band", "4", "--code", "118", "--fraction", "1024", "--trim", "0",
                        "--ki", "9"}, out2, err2);
    expect(status != 0, "fraction 1024 fails");

    std::ostringstream out3, err3;
    status = meas::run({"preload", lock, "--band", "4", "--code", "118", "--fraction", "1", "--ki", "9"}, out3, err3);
    expect(status != 0, "missing trim fails");

    std::ostringstream out4, err4;
    status = meas::run({"preload", lock, "--band", "4", "--code", "118", "--fraction", "1", "--trim-lsb", "0.5",
                        "--ki", "9"}, out4, err4);
    expect(status == 0 && out4.str().find("regs.trim_offset 8\n") != std::string::npos,
           "0.5 steps is +8 sixteenths: " + out4.str());

    std::ostringstream out5, err5;
    status = meas::run({"preload", lock, "--band", "4", "--code", "118", "--fraction", "1", "--trim-lsb", "8.5",
                        "--ki", "9"}, out5, err5);
    expect(status != 0, "8.5 steps fails");
}

TEST_CASE(outputs_levels, "outputs: code 86 (0b01010110), band 4, pfd_en 1 as .ic levels")
{
    std::ostringstream out, err;
    int status = meas::run({"outputs", "--band", "4", "--code", "86", "--pfd-en", "1", "--vdd", "1.8"}, out, err);
    expect(status == 0, "status 0: " + err.str());
    std::string text = out.str();
    for (int bit : {1, 2, 4, 6})
        expect(text.find(".ic v(l_dac" + std::to_string(bit) + ")=1.8\n") != std::string::npos, "dac bit high");
    for (int bit : {0, 3, 5, 7})
        expect(text.find(".ic v(l_dac" + std::to_string(bit) + ")=0\n") != std::string::npos, "dac bit low");
    expect(text.find(".ic v(l_b2)=1.8\n") != std::string::npos && text.find(".ic v(l_b0)=0\n") != std::string::npos,
           "band 4 is b2 alone");
    expect(text.find(".ic v(l_pfden)=1.8\n") != std::string::npos, "pfd_en high");

    std::ostringstream out2, err2;
    expect(meas::run({"outputs", "--band", "8", "--code", "86", "--pfd-en", "1", "--vdd", "1.8"}, out2, err2) != 0,
           "band 8 fails");
}
