# bhiclk

bhiclk is an 800 MHz clock generator for the PHY of a wide stacked-memory
interface, on SKY130 at 1.8 V (1.71 to 1.89 V) from -40 to 125 °C. It is a
hybrid PLL. A tristate PFD drives a proportional charge pump into a
res_high_po resistor, and a V-to-I stage turns each pulse into a current kick
for the ring. The integral path is digital. Its phase detector is a TDC whose
time amplifier is two SR latches, offset in time by inverters and loaded by
MIM capacitors, followed by a 16-stage buffer line with equal-delay arbiters.
The logic accumulates the TDC code into an 8-bit current DAC, whose extra cell
is dithered by a delta-sigma modulator on div4. A three-stage current-starved
ring with eight MIM bands runs at 16 times the 50 MHz reference, and four TSPC
stages divide it back. The logic calibrates the loop at start-up (TA offset
trim, band search, band ratios) and hops bands while tracking.

```
ref ──┬──────────► PFD ──up,dn──► pump into Rp ‖ Cp ──vprop──► V2I ─────┐
      │           ▲ pfd_en                                         ▼ ictl
      ├──► TDC front ──start,stop──► time amplifier ──► arbiter line   ring ──osc──► outbuf ──► clk_out
      │    (trim, range flags, pfd_en)   t[15:0], early, late         ▲  band[2:0]      │
      │          ▲ tdc_trim                      │                    │ idac            │
      │          └──────────────────────── logic ──dac[7:0], dith──► DAC8              │
      │                                                                                 │
      └── fb ◄──────────── divider /16 (four TSPC stages, taps div4 and div8) ◄────────┘
bias: beta multiplier with start-up (vbn, vbp, vcm) and vbr (beta plus CTAT), which feeds ring, DAC and pump
```

## 1 Results

The table gives each row of the specification with its best figure so far.
The time amplifier and arbiter line (tdc_core) are drawn, and every bench
simulates their extracted netlist. Every other transistor figure is from the
schematic with the kit's models and estimated wire loads, and every model
figure is from the C++ model on tables measured on those circuits at the same
corner, and the flow figures are from the routed logic. All figures come
from the clean-clone sign-off run of commit 2dd1386 (`make test`, both
configurations), which this version changes only in documents and the
pending list. A row marked pending is listed in signoff/pending.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| osc_low_end | 640 MHz or less | 598.4 MHz worst (ff, 125 °C) | osc bench, every corner at -40 and 125 °C, schematic | met |
| osc_high_end | 960 MHz or more | 1069.3 MHz worst (ss, -40 °C) | osc bench, as above, schematic | met |
| band_overlap | 30 % or more | 85.2 % worst (ss, 125 °C) | osc bench, as above, schematic | met |
| tdc_step | 20 ps or less | 11.72, 13.61, 10.26 ps (tt, ss, ff) | tdc bench, extracted tdc_core | met |
| ta_offset_trimmed | under 1 LSB | every sample under 1 LSB, worst 0.55 LSB | tdc bench, 20 mismatch samples at tt, extracted tdc_core | met |
| ta_offset_raw (stretch, no limit) | | -19.7 to +0.8 ps over 20 samples, mean -10.6 ps, sigma 5.0 ps | tdc bench, 20 mismatch samples at tt, extracted tdc_core | printed |
| lock_typical | locked | locked (128 output cycles in the lock run, entry +1.9 ps) | loop bench, tt, extracted tdc_core | met |
| lock_every_corner | locked | locked at tt, ss and ff: the settling run holds its last 16 of 50 cycles within 31.7, 20.5 and 28.6 ps, each lock run counts 128 output cycles, entries +1.9, -5.1, +4.5 ps | loop bench, tt, ss and ff, extracted tdc_core | met |
| static_phase_error | 60 ps or less | 15.1, 14.3, 20.2 ps (tt, ss, ff), after trim, with the behavioural divider; the shipped divider's own fb edge adds an offset, fb leading ref, which the trim does not take and these figures leave out | loop bench, settling run, extracted tdc_core with behavioural ring and divider | met |
| ref_spur | -35 dBc or less | -43.1, -54.0, -53.1 dBc (tt, ss, ff) | loop bench, lock run, extracted tdc_core | met |
| ref_spur_stretch | -40 dBc or less | as above | loop bench, lock run, extracted tdc_core | met |
| power | 22 mW or less | 4.97 mW: analog supply 3.52, interface buffer cells 0.012, logic 1.43 (flow bench, routed logic, tt Liberty, activity from a trace of the logic in lock) | loop bench, lock run, tt, extracted tdc_core, and flow bench | met |
| model_agreement | 20 % or less | 6.7, 14.8, 12.2 % (tt, ss, ff) | loop bench, model on the run's own tables against the step run, model and extracted tdc_core | met |
| jitter | 15 ps rms or less | 10.1 ps rms at tt, 4.5 ps of it from the bias; deterministic part 3.3 ps apart (estimate from the ISF and .noise) | model bench, tt, model on tables of the schematic and extracted tdc_core | met |
| jitter_stretch | 12 ps rms or less | as above | model bench, tt | met |
| ramp_phase_error | 150 ps or less | 54.6, 81.4, 58.9 ps (tt, ss, ff), worst landing 0.42, 0.64, 0.55 MHz | model bench, ramp from each temperature end | met |
| ramp_loss_of_lock | no lol | 0 at tt, ss and ff | model bench, as above | met |
| ramp_band_hops | 1 or more | 4, 2, 2 (tt, ss, ff), the fewer of the two ramps | model bench, as above | met |
| cold_start | 30 µs or less | 23.7, 17.0, 19.4 µs (tt, ss, ff) | model bench, cold start with calibration | met |
| logic_bench | no failure | 0 failures (24 cases around the model, 8 helper tests and the register-level testbench) | logic bench on nominal tables | met |
| logic_cal_fail | caught | cal_fail raised for a ring at 0.45 and 2.5 times nominal | logic bench | met |
| logic_reset | no unknown output | 0 | reset test, Icarus | met |
| flow_route | 0 violations | 0 | flow bench, routed bhiclk_ctrl | met |
| flow_antenna | 0 violations | 0 | flow bench, after routing | met |
| flow_setup_slow | 0 ns or more | +0.035 ns | flow bench, ss, 1.60 V, -40 °C Liberty, max RC, div4 at the ss ring top | met |
| flow_hold_slow | 0 ns or more | +0.034 ns | flow bench, as above | met |
| flow_setup_fast | 0 ns or more | +0.056 ns | flow bench, ff, 1.95 V, -40 °C Liberty, min RC, div4 at the ff ring top | met |
| flow_hold_fast | 0 ns or more | +0.037 ns | flow bench, as above | met |
| flow_derate | 5 % or more | 5 % | flow bench, both corners | met |

The drawn block has its own configuration, signoff/tdc_core.toml, which ends
SIGNOFF PASS in the same run: no DRC error in the kit's KLayout deck or in
Magic, LVS match, 724.9 fF of extracted wiring, 7428.9 µm², and a step of
10.96, 13.02 and 10.14 ps (tt, ss, ff) from a deck of the block alone.

The table compares the TDC on the schematic of the same circuits without
wiring (`signoff sim signoff/bhiclk.toml tdc --schematic` at each corner,
single-corner runs of this version) and on the extracted tdc_core (tdc bench
of the sign-off run). The wiring nearly doubles the step and adds about 60 % to the latency,
and the drawn amplifier carries a systematic offset near -9 ps, which the
trim takes (doc/failures.rst, 8.12).

| Figure, tt / ss / ff | Schematic, no wiring | Extracted |
|---|---|---|
| step | 6.08 / 7.32 / 5.47 ps | 11.72 / 13.61 / 10.26 ps |
| gain | 8.72 / 10.04 / 7.38 | 7.75 / 8.85 / 6.73 |
| raw offset | -2.1 / -1.1 / 0.0 ps | -8.8 / -10.9 / -7.8 ps |
| trimmed offset | 0.17 / 0.11 / 0.50 LSB | 0.11 / 0.03 / 0.22 LSB |
| latency | 2.33 / 3.37 / 1.72 ns | 3.85 / 5.37 / 2.84 ns |
| power | 0.22 / 0.21 / 0.23 mW | 0.36 / 0.34 / 0.39 mW |

Figure 1 (doc/lock_transient.png) shows the three closed-loop runs at tt, from
the loop bench of the sign-off run of commit be63b88, before the serial
calibration logic. Figure 2 (doc/tuning.png) shows the ring
frequency of every band at codes 0 to 255 in steps of 32, at tt, ss and ff at
both temperature ends, from `make tuning` (schematic). doc/plots.sh writes
both. The crossing runs of every block are in
doc/crossings.rst, the design-review findings in doc/design_review.rst, the
design failures in doc/failures.rst and the datasheet in doc/datasheet.rst.

## 2 Loop bench

The closed loop is run by benches/loop.sh at every sign-off corner in the
two-run form, because the whole loop on transistors costs about 1.1 minutes a
reference cycle on this machine under full load. Every run co-simulates the
Verilated logic through d_cosim, and every logic output reaches the analog
blocks through kit buffer cells. The runs follow in this order.

1. **Fits.** The oscillator part (bias, pump held off, V2I, DAC, ring and
   divider with the fb loads of the PFD and the TDC front) is swept over
   bands and codes. The band whose 800 MHz code lies nearest the hop-window
   centre is taken, with its code and 10-bit fraction. The TDC bench's
   trim-only mode gives the trim code at the corner beside the fits, and its
   sweep without the trim cycles, for the model's TDC table, runs beside
   every run up to the model comparison.
2. **Settling run.** As soon as the fits and the trim code are known, the
   settling run starts from the operating point at the preset code and runs
   beside everything that follows. It has the ring, divider and output
   buffer behavioural, fitted at the corner, and every other block on
   transistors, and it is entered with 700 ps of error at the reference pin.
   It holds 50 cycles. A 700 ps step overshoots by about 5 % of the step,
   and the integral path takes that back over some 30 cycles (the model at
   tt, ss and ff), so a shorter run would judge the tail and not the
   settled loop.
3. **Hold run.** The oscillator part runs with the logic preloaded in hold at
   the preset code, so the delta-sigma runs. Its frequency refines the code,
   and the ring and divider node voltages are recorded at one instant with
   the fb edges after it. The divider delays are read at the end of the run.
   The kick lanes of the model bench (benches/model_kick.sp) run beside it at
   the corner temperature, in the preset band and code.
4. **Lock and step runs, side by side.** The lock and step runs have every
   block on transistors for 12 reference cycles. They start in lock by
   construction: every register of the logic that reaches an analog block is
   preloaded at t = 0 through a testbench backdoor in the co-simulation shim
   (tb/lock_state.preload), the ring and divider start from the recorded node
   voltages, the PFD halves and the TDC front's flops start reset through
   initial conditions, and ref is placed from the recorded fb edges. The
   lock run is entered at zero error, and the step run with the reference
   edge 300 ps late.

locked is 1 when the settling run holds every fb edge within 40 ps of its ref
edge over its last 16 cycles, the lock run completes exactly 128 output
cycles in its last eight, and the step run's first correction has the right
sign with no cycle slip. static_phase_error_ps comes from the settling run
after trim, ref_spur_dbc and power_mw from the lock run, and beta from the
step run's first correction. The settling run's divider is behavioural, so
static_phase_error_ps leaves out the offset that the shipped divider's own fb
edge adds, fb leading ref, which the trim does not take because it feeds ref
to both TDC inputs; no run of the project measures the settled phase with the
transistor divider. Each figure is also printed under its run's name
(settle_, lock_, step_), with the planned and measured entry errors and the
codes at t = 0 and at the first compare. The bench prints its wall time
(run_s), the seconds of each run and the CPU seconds of every run it started
(cpu_s).

**Model comparison.** After the three runs, the loop model is run on tables
made in this run alone: the ring from the fits (with the ring's fixed current
from an operating point), the kick table from the kick lanes, the TDC
transfer from the TDC bench, and the divider delays from the hold run. It is
preloaded with the step run's band, code, fraction and trim, runs eight
cycles in lock, and is then stepped so that its first compare equals the
step run's measured entry error. model_error_pct is the rms difference of
the first 12 compares, the entry among them, as a share of the rms of the
transistors' 12. model_response_error_pct compares the step responses alone,
each side's unstepped run subtracted, and gates nothing. Both series of both
figures are kept in the run's model folder. On the tables of a scratch run
at tt, a model with every kick scaled by 0.6 or 1.4 scored 39.4 % and
20.04 %, so a gain 40 % high only just fails the specification's 20 %.

The fits, the hold run, the kick lanes and the three loop runs use the KLU
solver, which cut the lock run by about a quarter. The hold and loop runs
co-simulate the logic, and ngspice then lowers trtol to 1 for every device.
They set it back to the default 7 of the fit and oscillator runs (xtrtol),
which took the ff lock run from 826 to 478 s (doc/failures.rst, 5.20). The
frequency-step comparison of the architecture is not built: it needs 40 more
settling cycles, about 12 CPU-minutes a corner (pending,
review_frequency_step).

## 3 Model and logic bench

model/ is an event-driven loop simulator built around the Verilated logic.
Its blocks are tables that benches/model.sh measures at the corner, on the
extracted tdc_core and the schematics of the other blocks: the ring over bands and codes at the corner and both temperature
ends, the proportional kick at both window edges and temperature ends, the
TDC transfer with its flags, the divider delays and the band-hop transient in
both directions. The model bench prints the cold start through calibration,
the temperature ramp from each end and the integrated jitter. The jitter is
an estimate from the ring's impulse sensitivity function and .noise, not a
periodic-noise analysis: charge kicks into a ring stage give the ISF, .noise
at twelve points of the cycle gives the stage and control-node noise, and
the model carries each source through the sampled loop (model/README.md,
section 5). These two runs are made at tt alone, where the jitter row is
judged. The deterministic jitter of the delta-sigma and quantization is
printed apart.

The logic bench (tb/logic_bench.sh) runs the Icarus reset test, the
register-level testbench and a set of cases that close the logic's loops
around the model on nominal tables (tests/cases/logic/nominal). It holds a
band search that cannot succeed, hops from both window edges, hops after a
temperature drift of the band ratio, the geared slew, the hop gear on a 3 MHz
landing error, a landing error that must not set lol and a step that must, a stopped
reference, relock from several fb phases, trim with the ring off frequency,
a carry and a borrow, the frequency count at the highest ring frequency and
an end band that saturates. The hop cases add a hop asked for before lock, a
second hop of one direction after a 60 °C drift with the ring's ratio moving
at 0.015 and 0.045 while HOPTC keeps its reset value, the learned rate after
one refinement, hops after a relock from a hold, and the probe hop across
the window and back on its reverse entry (24 cases and 8 helper tests).

The flow bench (flow/flow.sh, flow/README.md) takes bhiclk_ctrl through the
OpenROAD flow scripts on sky130hd, times each corner alone against its own
ring top and reports the logic's power at tt from a trace of the logic in
lock. In the sign-off run named in section 1 it took 4,718 cells after
synthesis and drew 1.43 mW.

## 4 Registers

The register map, the pins and the characteristics are in the datasheet
(doc/datasheet.rst, sections 2, 3 and 5).

## 5 Use

Two commands cover the work. `make lock` builds the logic, the measurement
code and the model and runs the closed loop at the typical corner. `make test`
builds everything and draws tdc_core (`make layout`), runs the unit tests,
the logic testbench, the preload check and the synthesis check, and then
runs `signoff run` whole on both configurations: signoff/bhiclk.toml, the
loop with the extracted tdc_core, and signoff/tdc_core.toml, the drawn block
alone (DRC, LVS, extraction and its step).

```
make lock
make test
```

The project needs `signoff`, the sign-off tool installed on this machine
(`signoff help` describes it). Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the pending list, signoff/pending, which CI prints. CI passes only when each
configuration ends PASS or OPEN.

Longer runs are make targets outside sign-off, and their results are recorded
in doc/. The table lists them.

| Target | Runs |
|---|---|
| `make model` | the model bench at tt |
| `make kick` | beta and epsilon at tt, ss and ff and both temperature ends |
| `make points` | the six-point ring-and-bias run |
| `make crossings` | every block's shortest bench at the crossings (doc/crossings.rst) |
| `make blocks` | the proportional-path, divider, output-buffer and flag decks at tt |
| `make logic-bench` | the logic bench alone |
| `make flow` | bhiclk_ctrl through the OpenROAD flow into build/flow, each corner's timing and the logic power |
| `make layout` | the GDS and LVS netlist of tdc_core under build/layout, and doc/tdc_core_layout.png |
| `make tuning` | the ring over every band and nine codes at tt, ss and ff, both temperature ends |
| `make plots` | the figures of section 1 from the sign-off run and `make tuning` |

## 6 Layout of the project

The table lists where each part of the design is kept.

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, with junction areas and estimated wire loads (tdc_core's wiring comes from its extraction) |
| layout/ | the klayout.db script that draws tdc_core, its LVS netlist rule and picture |
| benches/ | ngspice decks and bench scripts (osc, tdc, loop, model and dac run under sign-off) |
| rtl/ | SystemVerilog of bhiclk_ctrl, one module a file |
| tb/ | logic testbench, reset test, logic bench, the d_cosim wrapper, shim and preload lists |
| meas/ | C++ measurement code of the benches and its tests |
| model/ | C++ loop model around the Verilated logic and its tests |
| tests/ | logic-bench tables (cases) and planted faults (faults) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, crossing runs and plots |

The co-simulation library is built by the project's own shim, not by
ngspice's vlnggen, because vlnggen's shim mis-maps vectors wider than 32 bits
(doc/failures.rst, 4.1).
