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
loads) or an extracted layout. No block is drawn in this version, so no
figure comes from an extracted layout.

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

The register map with every bit field is section 4 of the README. The modes
are set by CTRL[1:0].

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
1     bias settling               1.3 µs with bias_en high
2     TA offset trim              16-cycle average of the TDC with both
                                  inputs from ref, kept with 4 fraction bits
3     band search                 binary search on band with the DAC at the
                                  hop-window centre, div8 count against ref
4     geared acquisition          a slew of 0.24 MHz a cycle while a range
                                  flag is set
5     ratio measurement           relock in each neighbour band that reaches
                                  800 MHz
6     tracking                    KI in range, lock after 32 cycles within
                                  ±40 ps, lol armed
====  ==========================  ===========================================

The cold start to lock takes 23.9, 14.2 and 18.2 µs at tt, ss and ff (model
bench, model on schematic tables).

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
     - 598.3 MHz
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
     - 8.85, 10.72, 8.07 ps
     - tt, ss, ff
     - tdc bench, sign-off run
     - schematic
     - met
   * - ta_offset_trimmed
     - under 1 LSB
     - worst 0.54 LSB of 20 samples
     - tt
     - tdc bench, mismatch samples
     - schematic
     - met
   * - lock_typical
     - locked
     - locked, 128 output cycles
     - tt
     - loop bench
     - schematic
     - met
   * - lock_every_corner
     - locked
     - locked
     - tt, ss, ff
     - loop bench
     - schematic
     - met
   * - static_phase_error
     - 60 ps or less
     - 17.9, 18.0, 15.2 ps
     - tt, ss, ff
     - loop bench, settling run
     - schematic, behavioural ring and divider
     - met
   * - ref_spur
     - -35 dBc or less
     - -61.9, -59.0, -58.1 dBc
     - tt, ss, ff
     - loop bench, lock run
     - schematic
     - met
   * - power
     - 22 mW or less
     - 3.35 mW, analog supply
     - tt
     - loop bench, lock run
     - schematic
     - met
   * - model_agreement
     - 20 % or less
     - 8.1, 14.0, 5.0 %
     - tt, ss, ff
     - loop bench, step run
     - model and schematic
     - met
   * - jitter
     - 15 ps rms or less
     - 28.6 ps rms
     - tt
     - model bench
     - model
     - open
   * - ramp_phase_error
     - 150 ps or less
     - 60.1, 138.9, 136.5 ps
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
     - 2
     - tt, ss, ff
     - model bench
     - model
     - met
   * - cold_start
     - 30 µs or less
     - 23.9, 14.2, 18.2 µs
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
   * - flow rows
     - see the specification
     - route 0, antenna 0, setup -28.35 and -1.94 ns
     - slow, fast
     - flow kept in history, not in this version
     - logic
     - open

The osc, tdc, model and logic figures come from the clean-clone sign-off run
of the circuits of this version. The loop figures come from single-corner
runs of the present loop bench, whose settling run holds 50 cycles. The
jitter comes from a single-corner run of the present model bench at tt. The
clean-clone sign-off run of this version (commit 542d327) gave the same loop
and model figures at every corner.

6 TDC offset before and after trim
==================================

The time amplifier's offset is trimmed at start-up by a 16-cycle average
with a two-bit dither in the front, which resolves a quarter step. The table
gives the 20 fixed-seed mismatch samples of the tdc bench at tt (schematic).
A transient has no noise, so the samples run one trim cycle for each dither
phase, which gives the same 4-bit average as the logic's 16 cycles. The full
runs at tt, ss and ff keep all 16 cycles and fail if any phase reads a
different code on a repeat. In the sign-off run of commit 542d327, which ran
all 16 cycles everywhere, every phase read the same code on all four repeats
at the three corners and in the 20 samples.

=========================  ====================================
Figure                     Value
=========================  ====================================
raw offset                 -7.8 to +10.6 ps, sigma 5.0 ps
trimmed offset             every sample under 1 LSB, worst 0.54
trim code, nominal         -0.25 step at tt, ss and ff
=========================  ====================================

7 Tuning curves
===============

Figure 1 shows the ring frequency of every band at codes 0 to 255 in steps of
32, at tt, ss and ff and both temperature ends (make tuning, schematic).

.. figure:: tuning.png

   Ring frequency over bands and codes.

8 Lock transient
================

Figure 2 shows the settling run, the lock run and the step run at tt
(single-corner run of the loop bench, schematic, the settling run with the
behavioural ring and divider fitted at the corner).

.. figure:: lock_transient.png

   Phase error of the three closed-loop runs at tt.

9 Phase noise and jitter
========================

The phase noise is an estimate from the ring's impulse sensitivity function
and .noise, not a periodic-noise analysis. Charge kicks into a ring stage give
the ISF (Gamma_rms 1.24, Gamma_dc 0.77), .noise at twelve points of the cycle
gives the stage and control-node noise, and the model carries each source
through the sampled loop. The table gives the integrated jitter from 10 kHz
to 25 MHz at tt by source (model bench, model on schematic tables).

======================  ============
Source                  ps rms
======================  ============
bias                    27.14
DAC                     5.76
ring mirror and Ifixed  5.21
ring stages (ISF)       3.60
V2I                     2.71
charge pump             0.81
TDC quantization        0.41
reference               0.28
all sources             28.61
deterministic (apart)   3.35
======================  ============

The phase noise at 1 MHz is -83.2 dBc/Hz in lock and -78.2 dBc/Hz for the
free-running ring. The jitter-power figure of merit 10 log(σ² · P / 1 mW) is
-206.5 dB with P = 2.76 mW, the power of the bias, DAC, ring, first divider
stage and output buffer in the ISF run. The jitter row is not met, because
the bias noise is mirrored about 7.5 times into the ring's fixed current and
the DAC (doc/failures.rst, 7.7).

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
