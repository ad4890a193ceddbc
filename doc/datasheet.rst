======================================================
bhiclk 800 MHz hybrid PLL for SKY130, datasheet
======================================================

1 Description
=============

bhiclk generates the 800 MHz clock of a stacked-memory PHY from a 50 MHz
reference on SKY130 at 1.8 V (1.71 to 1.89 V) from -40 to 125 °C. It is a
hybrid PLL. The proportional path is analog: a tristate PFD drives a charge
pump into a res_high_po resistor, and a V-to-I stage turns each pulse into a
current kick for the ring. The integral path is digital: a time-amplifier TDC
measures the phase error, and the logic integrates it into an 8-bit current
DAC with a delta-sigma dither cell. A three-stage current-starved ring with
eight MIM bands runs at 16 times the reference, and four TSPC stages divide it
back. The logic trims the TDC offset, searches the band, measures the band
ratios and then tracks, hopping bands as temperature moves the ring.

The block diagram is given in the README. The ring, DAC and charge pump take
their currents from one bias block, whose vbr output mixes a beta-multiplier
current with a CTAT current so that the ring's fixed-code drift over
temperature stays within the band-hop window.

Every figure in this datasheet names its run and says whether it comes from
the C++ model, the schematic (kit models, junction areas and estimated wire
loads) or an extracted layout. The time amplifier and arbiter line
(tdc_core) are drawn, and every bench simulates their extraction.

2 Pins
======

The analog macro bhiclk_analog has the pins below. The logic bhiclk_ctrl
drives and reads them through kit buffer cells.

========================  =====  ===========================================
Pin                       Dir    Function
========================  =====  ===========================================
ref                       in     50 MHz reference, CMOS levels
clk_out                   out    800 MHz clock, drives 100 fF
fb, div4, div8            out    divider output and taps, to the logic
pfd_en                    in     PFD and range flags enabled
bias_en                   in     bias enabled
tdc_trim                  in     TDC offset trim (both inputs from ref)
d[7:0], dith              in     DAC code and dither cell
b[2:0]                    in     ring band
t[15:0], early, late      out    TDC thermometer code and range flags
vdd, vss                  power  1.8 V analog supply and ground
========================  =====  ===========================================

The logic adds a reset and a 16-bit register port on ref_clk.

========================  =====  ===========================================
Pin                       Dir    Function
========================  =====  ===========================================
rst_n                     in     asynchronous reset, active low
reg_addr[3:0]             in     register address
reg_wdata[15:0], reg_we   in     write data and strobe
reg_rdata[15:0]           out    read data
lock, lol                 out    lock and loss of lock
cal_done, cal_fail        out    calibration finished or failed
========================  =====  ===========================================

3 Registers and modes
=====================

The registers are written and read on the ref_clk register port. Calibration
starts with a CTRL write that sets bit 13 after reset. The table gives every
register and its fields.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 8 42

   * - Addr
     - Name
     - Bits
     - Reset
     - Use
   * - 0
     - CTRL
     - [1:0] mode (0 bypass, 1 track, 2 hold, 3 relock), [5:2] KI, [10] start geared, [11] trim, [12] dither enable, [13] start calibration, [14] clear lol, [15] hops enabled
     - 0x1424
     - Bits 13 and 14 clear themselves. Calibration sets track and hops when it ends
   * - 1
     - PRESET
     - [7:0] code, [10:8] band
     - 0x0480
     - Code and band in bypass
   * - 2
     - PRELOAD
     - [9:0] fraction
     - 0x0200
     - Fraction loaded in bypass
   * - 3
     - STATUS
     - [7:0] code, [10:8] band, [11] geared, [12] lock, [13] lol, [14] cal_done, [15] cal_fail
     -  
     - Read only
   * - 4
     - TRIM
     - [8:0] signed offset in sixteenths of a TDC step, [15] trim done
     - 0
     - Written by the trim average or the port
   * - 5
     - SLEW
     - [9:0] step in 1/1024 LSB a cycle
     - 123
     - 0.24 MHz a cycle at a 2.0 MHz LSB
   * - 6
     - LOCKWIN
     - [8:0] half window in sixteenths of a TDC step
     - 64
     - ±40 ps at a 10 ps step
   * - 7
     - HOPK
     - [9:0] K
     - 180
     - Ifixed over the DAC LSB
   * - 8
     - HOPWIN
     - [7:0] low code, [15:8] high code
     - 0xA162
     - Hop window, codes 98 to 161
   * - 9
     - RSEL
     - [2:0] band pair, [3] direction (0 towards the faster band)
     - 0
     - Selects the ratio that RATIO reads; pair 7 selects the learned rate
   * - 10
     - RATIO
     - [13:0] ratio, Q2.12
     -  
     - The table holds Q2.14 with the code each ratio was measured at, written by calibration, refinement or the port. An entry not yet written reads the nominal ratio, and pair 7 reads the learned rate, signed, in 1/1024. Probes wait while the port addresses RATIO
   * - 11
     - NOMUP
     - [13:0]
     - 3476
     - Nominal current ratio towards the faster band (1/1.178)
   * - 12
     - NOMDOWN
     - [13:0]
     - 4827
     - Nominal current ratio towards the slower band (1.178)
   * - 13
     - BANDS
     - [7:0] usable bands, [11:8] sequencer state
     - 0
     - State is read only
   * - 14
     - COUNT
     - [7:0] last search count, modulo 256
     - 0
     - Read only
   * - 15
     - HOPTC
     - [7:0] seed of the ratio's temperature rate, d ln r / d ln Ictl, in 1/1024
     - 36
     - A write or a calibration start seeds the learned rate

A hop lands at (K + c) r − K plus ρ · r · (c − c_ref), with the sign of its
direction, where r is the ratio of the pair, c_ref the code at which r was
measured and ρ the ratio's temperature rate. Hops are taken only in lock.
About 192 and 384 cycles after a hop, once the loop has spent 32 cycles
without a range flag, the settled code refines r of that pair in both
directions and, over a drift of 8 codes or more, learns ρ of that pair.
Other pairs land on the seed in HOPTC. So that no first hop comes after a
long drift on the seed, one probe hop is taken in each direction after
calibration, once the code has drifted 20 codes from the entry the next hop
would use. The probe lands outside the window, is refined there, and the
window brings the loop back by an ordinary hop on the fresh reverse ratio.
The slew gear stays on for 128 cycles after a hop, so STATUS reads geared
during that time.

The modes are set by CTRL[1:0].

=====  =======  =============================================================
Value  Mode     Behaviour
=====  =======  =============================================================
0      bypass   PRESET and PRELOAD drive the DAC and band, the loop is open
1      track    the integral path runs, with band hops when enabled
2      hold     the code is held and the PFD is disabled
3      relock   the PFD and flags restart from no state, then track
=====  =======  =============================================================

4 Start-up sequence
===================

After reset the sequencer runs the steps below, started by CTRL bit 13. The
cold-start time is printed by the model bench at every corner.

====  ==========================  ===========================================
Step  Name                        Action
====  ==========================  ===========================================
1     bias settling               1.3 µs with bias_en high; the bias
                                  outputs settle within 0.2 % in 0.19 to
                                  0.38 µs (bias_start bench, schematic)
2     TA offset trim              16-cycle average of the TDC with both
                                  inputs from ref, kept with 4 fraction bits
3     band search                 binary search on band with the DAC at the
                                  hop-window centre, div8 count against ref
4     geared acquisition          a slew of 0.24 MHz a cycle while a range
                                  flag is set, halved at each reversal of
                                  the flag down to an eighth
5     ratio measurement           relock in each neighbour band that reaches
                                  800 MHz
6     tracking                    KI in range, lock after 32 cycles within
                                  ±40 ps, lol armed
====  ==========================  ===========================================

The cold start to lock takes 23.7, 17.0 and 19.4 µs at tt, ss and ff (model
bench of the sign-off run named in section 5).

5 Characteristics
=================

The table gives every row of the specification with its limit and best
figure. A row marked open is listed in signoff/pending with its reason.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Corner
     - Run
     - Source
     - Status
   * - osc_low_end
     - 640 MHz or less
     - 598.4 MHz
     - ff, 125 °C
     - osc bench, sign-off run
     - schematic
     - met
   * - osc_high_end
     - 960 MHz or more
     - 1069.3 MHz
     - ss, -40 °C
     - osc bench, sign-off run
     - schematic
     - met
   * - band_overlap
     - 30 % or more
     - 85.2 %
     - ss, 125 °C
     - osc bench, sign-off run
     - schematic
     - met
   * - tdc_step
     - 20 ps or less
     - 11.72, 13.61, 10.26 ps
     - tt, ss, ff
     - tdc bench, sign-off run
     - extracted tdc_core
     - met
   * - ta_offset_trimmed
     - under 1 LSB
     - worst 0.55 LSB of 20 samples
     - tt
     - tdc bench, mismatch samples
     - extracted tdc_core
     - met
   * - lock_typical
     - locked
     - locked, 128 output cycles
     - tt
     - loop bench
     - extracted tdc_core
     - met
   * - lock_every_corner
     - locked
     - locked
     - tt, ss, ff
     - loop bench
     - extracted tdc_core
     - met
   * - static_phase_error
     - 60 ps or less
     - 15.1, 14.3, 20.2 ps, with the behavioural divider; the shipped
       divider's own fb edge adds an offset, fb leading ref, which the trim
       does not take and these figures leave out
     - tt, ss, ff
     - loop bench, settling run
     - extracted tdc_core, behavioural ring and divider
     - met
   * - ref_spur
     - -35 dBc or less
     - -43.1, -54.0, -53.1 dBc
     - tt, ss, ff
     - loop bench, lock run
     - extracted tdc_core
     - met
   * - power
     - 22 mW or less
     - 4.97 mW: analog 3.52, buffers 0.012, logic 1.43
     - tt
     - loop bench, lock run, and flow bench
     - extracted tdc_core, routed logic
     - met
   * - model_agreement
     - 20 % or less
     - 6.7, 14.8, 12.2 %
     - tt, ss, ff
     - loop bench, step run
     - model and extracted tdc_core
     - met
   * - jitter
     - 15 ps rms or less
     - 10.1 ps rms
     - tt
     - model bench
     - model
     - met
   * - ramp_phase_error
     - 150 ps or less
     - 54.6, 81.4, 58.9 ps
     - tt, ss, ff
     - model bench
     - model
     - met
   * - ramp_loss_of_lock
     - no lol
     - 0
     - tt, ss, ff
     - model bench
     - model
     - met
   * - ramp_band_hops
     - 1 or more
     - 4, 2, 2
     - tt, ss, ff
     - model bench
     - model
     - met
   * - cold_start
     - 30 µs or less
     - 23.7, 17.0, 19.4 µs
     - tt, ss, ff
     - model bench
     - model
     - met
   * - logic_bench
     - no failure
     - 0 failures
     - none
     - logic bench
     - logic
     - met
   * - logic_cal_fail
     - caught
     - caught
     - none
     - logic bench
     - logic
     - met
   * - logic_reset
     - no unknown output
     - 0
     - none
     - reset test, Icarus
     - logic
     - met
   * - flow_route
     - 0 violations
     - 0
     - slow, fast
     - flow bench
     - routed logic
     - met
   * - flow_antenna
     - 0 violations
     - 0
     - slow, fast
     - flow bench
     - routed logic
     - met
   * - flow_setup_slow
     - 0 ns or more
     - +0.035 ns
     - ss, 1.60 V, -40 °C Liberty, max RC
     - flow bench
     - routed logic
     - met
   * - flow_hold_slow
     - 0 ns or more
     - +0.034 ns
     - ss, 1.60 V, -40 °C Liberty, max RC
     - flow bench
     - routed logic
     - met
   * - flow_setup_fast
     - 0 ns or more
     - +0.056 ns
     - ff, 1.95 V, -40 °C Liberty, min RC
     - flow bench
     - routed logic
     - met
   * - flow_hold_fast
     - 0 ns or more
     - +0.037 ns
     - ff, 1.95 V, -40 °C Liberty, min RC
     - flow bench
     - routed logic
     - met
   * - flow_derate
     - 5 % or more
     - 5 %
     - slow, fast
     - flow bench
     - routed logic
     - met

Every figure comes from the clean-clone sign-off run of commit 2dd1386
(`make test`, both configurations), whose circuits, logic and benches are
those of this version. The drawn block's own configuration ended SIGNOFF PASS
in that run, with a step of 10.96, 13.02 and 10.14 ps at tt, ss and ff from a
deck of tdc_core alone.

The control logic is synthesised, placed and routed by the flow bench
(flow/README.md). It takes 4,718 cells after the flow's synthesis (4,365 in
the project's own Yosys map at tt) and 25,631 instances with fill and tap
cells. Each corner is timed alone against its own ring top, with div4 at
3.170 ns at slow and 1.850 ns at fast, and the code, dither and band ports
are held inside a window of 0.5 ns at slow and 0.33 ns at fast, which bounds
their skew. The table gives the logic's figures from the same run.

==========================  ==========================================
Figure                      Value
==========================  ==========================================
cells after synthesis       4,718
instances, routed           25,631
worst slack, slow           +0.035 ns setup, +0.034 ns hold
worst slack, fast           +0.056 ns setup, +0.037 ns hold
logic power, tt, in lock    1.43 mW
annotated pins              1,214 (every register and clock-gate pin)
flow run time               2,003 s wall, 2,850 s CPU
==========================  ==========================================

6 TDC offset before and after trim
==================================

The time amplifier's offset is trimmed at start-up by a 16-cycle average
with a two-bit dither in the front, which resolves a quarter step. The table
gives the 20 fixed-seed mismatch samples of the tdc bench at tt and the
nominal runs at tt, ss and ff, all on the extracted tdc_core. The drawn
amplifier has a systematic offset of about -9 ps, which the trim takes with
a code of about one step (doc/failures.rst, 8.12). A transient has no
noise, so the samples run one trim cycle for each dither phase, which gives
the same 4-bit average as the logic's 16 cycles. The full runs at tt, ss and
ff run each phase twice (8 cycles) and fail if a repeat reads a different
code. In the sign-off run of commit 542d327, which ran all 16 cycles
everywhere, every phase read the same code on all four repeats at the three
corners and in the 20 samples.

=========================  ====================================
Figure                     Value
=========================  ====================================
raw offset                 -19.7 to +0.8 ps, mean -10.6, sigma 5.0 ps
trimmed offset             every sample under 1 LSB, worst 0.55
raw offset, nominal        -8.8, -10.9, -7.8 ps at tt, ss, ff
trim code, nominal         1, 0.75, 1 step at tt, ss, ff
=========================  ====================================

The next table compares the TDC on the schematic of the same circuits without
wiring (single-corner runs of the tdc bench with --schematic) and on the
extracted tdc_core (tdc bench of the sign-off run), at tt, ss and ff.

==============  ========================  ========================
Figure          Schematic, no wiring      Extracted
==============  ========================  ========================
step            6.08, 7.32, 5.47 ps       11.72, 13.61, 10.26 ps
gain            8.72, 10.04, 7.38         7.75, 8.85, 6.73
raw offset      -2.1, -1.1, 0.0 ps        -8.8, -10.9, -7.8 ps
trimmed offset  0.17, 0.11, 0.50 LSB      0.11, 0.03, 0.22 LSB
latency         2.33, 3.37, 1.72 ns       3.85, 5.37, 2.84 ns
power           0.22, 0.21, 0.23 mW       0.36, 0.34, 0.39 mW
==============  ========================  ========================

7 Tuning curves
===============

Figure 1 shows the ring frequency of every band at codes 0 to 255 in steps of
32, at tt, ss and ff and both temperature ends (make tuning, schematic).

.. figure:: tuning.png

   Ring frequency over bands and codes.

8 Lock transient
================

Figure 2 shows the settling run, the lock run and the step run at tt
(loop bench of the sign-off run of commit be63b88, before the serial
calibration logic, extracted tdc_core, the
settling run with the behavioural ring and divider fitted at the corner).

.. figure:: lock_transient.png

   Phase error of the three closed-loop runs at tt.

9 Phase noise and jitter
========================

The phase noise is an estimate from the ring's impulse sensitivity function
and .noise, not a periodic-noise analysis. Charge kicks into a ring stage give
the ISF (Gamma_rms 1.24, Gamma_dc 0.77), .noise at twelve points of the cycle
gives the stage and control-node noise, and the model carries each source
through the sampled loop. The table gives the integrated jitter from 10 kHz
to 25 MHz at tt by source (model bench of the sign-off run named in section 5).

======================  ============
Source                  ps rms
======================  ============
DAC                     5.80
ring mirror and Ifixed  5.24
bias                    4.48
ring stages (ISF)       3.62
V2I                     2.70
charge pump             0.81
TDC quantization        0.47
reference               0.28
all sources             10.13
deterministic (apart)   3.31
======================  ============

The phase noise at 1 MHz is -93.4 dBc/Hz in lock and -88.2 dBc/Hz for the
free-running ring. The jitter-power figure of merit 10 log(σ² · P / 1 mW) is
-212.9 dB with P = 4.97 mW, the whole power row at tt (analog supply,
interface buffer cells and logic, loop and flow benches of the same run). vbr leaves the bias through a 50 kHz
low-pass, which took the bias part from 27.1 to 4.5 ps (doc/failures.rst,
7.7).

.. figure:: phase_noise.png

   Phase noise by source at tt (estimate from the ISF and .noise).

10 Layout
=========

The time amplifier and arbiter line (tdc_core) are drawn by layout/tdc_core.py
with klayout.db on the kit's layers, and every bench of both sign-off
configurations simulates their extracted netlist. The arbiter line is one
slice (buffer pair, arbiter and register bit) stepped 16 times with straight
tracks, the two amplifier latches are mirrored so that their loads match, and
the MIM loads stand symmetrically about them. The other blocks are not drawn.
The table gives the checks of the drawn block (make layout, then the tdc_core
configuration of the sign-off run named in section 5).

=============================  ==========================================
Check                          Result
=============================  ==========================================
DRC, KLayout deck and Magic    no error
LVS                            match, 530 devices and 20 ports
Extraction                     724.9 fF of wiring, capacitance only
Area                           238.7 x 31.1 µm, 7428.9 µm²
Planted fault                  swapped strobe NOR inputs, caught by LVS
=============================  ==========================================

.. figure:: tdc_core_layout.png

   tdc_core, drawn by layout/tdc_core.py (picture written by make layout).
