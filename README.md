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

RESULTS_TABLE

## 2 Use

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

## 3 Layout of the project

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
