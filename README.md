# bhiclk

bhiclk is an 800 MHz clock generator for the PHY of a wide stacked-memory
interface, on SKY130 at 1.8 V (1.71 to 1.89 V) from -40 to 125 °C. It is a
hybrid PLL. A tristate PFD drives a proportional charge pump into a
res_high_po resistor, and a V-to-I stage turns each pulse into a current kick
for the ring. The integral path is digital. Its phase detector is a TDC whose
time amplifier is two SR latches, offset in time by inverters and loaded by
MIM capacitors, followed by a 16-stage buffer line with equal-delay arbiters.
The logic accumulates the TDC code into an 8-bit current DAC, dithered by a
delta-sigma modulator on div4. A three-stage current-starved ring with eight
MIM bands runs at 16 times the 50 MHz reference, and four TSPC stages divide
it back.

```
ref ──┬──────────► PFD ──up,dn──► pump into Rp ‖ Cp ──vprop──► V2I ─────┐
      │           ▲ pfd_en                                         ▼ ictl
      ├──► TDC front ──start,stop──► time amplifier ──► arbiter line   ring ──osc──► outbuf ──► clk_out
      │    (trim, range flags)          t[15:0], early, late          ▲  band[2:0]      │
      │          ▲ tdc_trim                      │                    │ idac            │
      │          └──────────────────────── logic ──dac[7:0], dith──► DAC8              │
      │                                                                                 │
      └── fb ◄──────────── divider /16 (four TSPC stages, taps div4 and div8) ◄────────┘
bias: beta multiplier with start-up (vbn, vbp, vcm) and a temperature-flattened ring reference (vbr)
```

## 1 Results

The table gives each row of the specification with its best figure so far.
Every figure is from the schematic (no layout is drawn yet) with the kit's
models and estimated wire loads, and names the bench and corner that made it.
A row marked pending is listed in signoff/pending.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| osc_low_end | 640 MHz or less | 583.5 MHz (ff, 125 °C) worst | osc bench, every corner, both ends | met |
| osc_high_end | 960 MHz or more | 1041 MHz (ss, -40 °C) worst | osc bench, every corner, both ends | met |
| band_overlap | 30 % or more | 79.9 % (ss, 125 °C) worst | osc bench, every corner, both ends | met |
| tdc_step | 20 ps or less | 8.9, 10.1, 8.2 ps (tt, ss, ff) | tdc bench | met |
| ta_offset_trimmed | under 1 LSB | 9 of 20 samples at 1 LSB or more, worst 1.70 LSB (raw offset -54 to +44 ps) | tdc bench, 20 mismatch samples at tt | pending |
| lock_typical | locked | settling run locked; transistor run counted 129 of 128 output cycles (entered 2.4 ns off) | loop bench, tt, both runs | pending |
| lock_every_corner | locked | not locked at tt, ss or ff | loop bench, both runs | pending |
| static_phase_error | 60 ps or less | 8.2 ps (tt), 315 ps (ss, not settled), 10.0 ps (ff) | loop bench, settling run, untrimmed | pending |
| ref_spur | -35 dBc or less | -24.1, -20.9, -21.1 dBc (tt, ss, ff), during the entry transient | loop bench, transistor run | pending |
| power | 22 mW or less | 3.20 mW | loop bench, transistor run, tt (analog blocks, logic not included) | met |
| model_agreement | 20 % or less | none | the model is not written yet | pending |
| jitter, ramp rows, cold_start | see the specification | none | the model bench is not written yet | pending |
| logic and flow rows | see the specification | none | not written yet | pending |

Figure 1 (doc/lock_transient.png) shows the settling run and the transistor
run at tt from the sign-off run of this version, and figure 2
(doc/tuning_tt.png) the ring frequency over bands and codes from the same
run's fit. Both are written by doc/plots.sh.

## 2 Loop bench

The closed loop is run by benches/loop.sh at every sign-off corner in the
two-run form, because the whole loop on transistors from a 300 ps error to a
settled lock took over 45 minutes a corner on this machine (the time-amplifier
TDC and the 25 ps step of an 800 MHz ring set the cost). Both runs co-simulate
the Verilated logic through d_cosim and drive the analog blocks through kit
buffer cells.

- The settling run has every block on transistors except the ring, the
  divider and the output buffer, which are behavioural (benches/loop_settle.sp).
  The ring is a phase integrator whose frequency follows the DAC and V2I
  current through a parabola fitted at the corner, in the preset band, from
  the transistor ring (the fit run). The loop is entered in bypass at the
  fitted preset and switched to track with fb 300 to 550 ps behind ref, and runs
  56 reference cycles. It gives locked (phase part), static_phase_error_ps and
  the settling series.
- The transistor run has every block on transistors and runs ten reference
  cycles from the same preset, entered with a phase error of a few hundred
  picoseconds so that the first correction can be seen. It gives the output
  count over eight cycles (128 for lock), the sign of the first correction,
  the reference spur and the supply power.

locked is 1 when the settling run holds every fb edge within 40 ps of its ref
edge over its last 16 cycles, the transistor run completes exactly 128 output
cycles in its last eight, and the transistor run's error shrinks without
changing sign from its first compared cycle to the next. Each
figure is printed under its run's name as well (settle_, transistor_).

## 3 Use

Two commands cover the work. `make lock` builds the logic and the
measurement code and runs the closed loop at the typical corner. `make test`
builds everything, runs the unit tests, and then runs `signoff run
signoff/bhiclk.toml` whole.

```
make lock
make test
```

The project needs `signoff`, the sign-off tool installed on this machine
(`signoff help` describes it). Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the pending list, signoff/pending, which CI prints.

## 4 Layout of the project

The table lists where each part of the design is kept.

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, with junction areas and estimated wire loads |
| benches/ | ngspice decks and bench scripts (osc, tdc and loop run under sign-off) |
| rtl/ | SystemVerilog of bhiclk_ctrl, one module a file |
| tb/ | logic testbench and the d_cosim wrapper and shim |
| meas/ | C++ measurement code and its tests |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures and plots |

The co-simulation library is built by the project's own shim, not by
ngspice's vlnggen, because vlnggen's shim mis-maps vectors wider than 32 bits
(doc/failures.rst, 4.1).
