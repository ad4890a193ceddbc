.. ------------------------------------------------------------------------------
.. design_review.rst   Design-review findings and their coverage
.. ------------------------------------------------------------------------------

======================
bhiclk design review
======================

1 Scope
=======

The plan was reviewed before design work by reviewers who saw only the
specification and the plan, and who worked concrete failing cases through it
by arithmetic and reading. A second review of the plan added four cases (R1 to
R4). Each finding below names the run or test that covers it now, or the
pending item that will. A finding marked pending is not covered yet.

2 Findings
==========

The table lists every finding with its failing case, its severity, the fix
taken into the design and its coverage.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A beta-multiplier ring current alone spreads the fixed-code frequency
       2.1 to 4.4 : 1 over the six judged points, so 640 or 960 MHz is lost at
       a temperature end.
     - Blocking
     - Ifixed and the DAC unit come from vbr, a beta-multiplier current summed
       with a CTAT current, and the band bank was sized after a six-point run.
     - Six-point run of ring and bias before the bank was sized (section 3);
       osc bench at every corner and both temperature ends.
   * - DR2
     - A hop that applies a step in codes stored at code 128 lands 8 to 17 LSB
       off at the window edges.
     - Blocking
     - Store the ratio per band pair and land by (K + c) r - K.
     - Pending (band_calibration, logic_bench, model).
   * - DR3
     - Cold start is slew-limited at 57 to 125 us.
     - Blocking
     - Geared acquisition (KI = 3) and predicted preloads.
     - Geared slew in the logic testbench (one LSB a cycle at full scale);
       cold start pending (model).
   * - DR4
     - Memoryless range flags alternate under a frequency error, so the
       integral path gets no net drive.
     - Serious
     - Range flags keep the state of a tristate PFD.
     - tdc_front frequency bench with ref and fb 10 % apart both ways.
   * - DR5
     - Legal hops set loss of lock, and a narrow lock window never asserts.
     - Serious
     - lol after 64 flagged cycles or the watchdog; lock window of +-40 ps in
       codes.
     - Pending (lock_detection, model).
   * - DR6
     - A stopped reference leaves the PFD pumping down and lock high.
     - Serious
     - Reference watchdog on fb_clk; pfd_en low holds up and dn low.
     - PFD and charge-pump bench with the reference stopped and pfd_en low;
       watchdog pending (lock_detection).
   * - DR7
     - A delta-sigma at f_ref leaves a 25 ps phase quantum and a tone near
       -38 dBc.
     - Serious
     - Delta-sigma on div4 into a separate one-LSB dither cell.
     - Dither cell and div4 delta-sigma active in both closed-loop runs of the
       loop bench; the jitter run is pending (model).
   * - DR8
     - A 12 ps step becomes 19 to 23 ps at ss, and damping falls to 0.48.
     - Serious
     - 10 ps step at typical, MIM latch loads, gm and Rp from the same
       resistor type.
     - tdc bench at tt, ss and ff.
   * - DR9
     - The TDC re-arms on the edge on which the logic samples it.
     - Serious
     - Outputs held from conversion until the next start edge.
     - tdc bench reads the held code 9 to 11 ns after the edge (held_ok).
   * - DR10
     - The model-agreement metric passes a 40 % error in beta.
     - Minor
     - 300 ps step, rms difference over 24 cycles against the transistors'
       own rms.
     - compare test in meas (beta off by 40 % fails); the loop comparison is
       pending (model).
   * - DR11
     - The transistor loop leaves no room in the CI time.
     - Minor
     - Corners in parallel, 20 minutes a corner, start near lock.
     - The loop bench prints its own run time (loop.run_s). It takes 20 to 30
       minutes a corner even in the two-run form, so the aim is missed and
       listed (loop_runtime).
   * - DR12
     - Divider stages rated from 400 MHz fail at their own lower range with
       leakage.
     - Minor
     - Each stage rated over its own range, keepers on dynamic nodes.
     - Divider range bench at five corners including fast and hot at 1.71 V.
   * - DR13
     - vcm returns the pump current unbuffered; end bands have no outer
       neighbour.
     - Minor
     - vcm buffered; the code saturates in an end band.
     - vcm held by its buffer within 1.2 mV at 60 uA (bias run, section 3);
       end band pending (logic_bench).
   * - R1
     - The model's ring hops perfectly, so the ramp row cannot see the
       switching transient of a band hop.
     - Serious
     - Simulate hops both ways on bias, dac8 and ring as transistors and add
       the phase kick to the model's hops; band and dac retimed on one edge.
     - Pending (review_hop_transient).
   * - R2
     - After hold, the PFD and the TDC range flags pull in opposite
       directions.
     - Serious
     - One early and late memory shared by the PFD and the range flags, and a
       relock test from several fb phases after a slip.
     - Pending (review_relock_memory).
   * - R3
     - Range flags overwrite the TA offset trim at every cold start.
     - Serious
     - The logic ignores range flags while tdc_trim is high.
     - Logic testbench cases "trim ignores a late flag" and "trim ignores an
       early flag"; the model part is pending (model).
   * - R4
     - The agreement measure passes with the integral gain wrong by two.
     - Serious
     - Also compare a frequency step of about 0.3 LSB over 40 cycles.
     - Pending (review_frequency_step).

3 Runs behind the findings
==========================

The figures below come from schematic runs of the block benches named with
them, with the kit's combined models.

**Six-point ring-and-bias run (DR1).** Before the band bank was sized, a
placeholder bank was run at code 0 and code 255 with the ring current from
vbr, at tt, ss and ff and at both temperature ends. The table gives the fixed-code
frequency in MHz from -40 to 125 C and the drift D.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - D
     - Code 255
     - D
   * - tt
     - 469 to 534
     - 1.14
     - 810 to 878
     - 1.08
   * - ss
     - 344 to 397
     - 1.15
     - 596 to 659
     - 1.11
   * - ff
     - 664 to 739
     - 1.11
     - 1134 to 1196
     - 1.05

The six-point spread was 2.15 : 1 at code 0 and 2.01 : 1 at code 255. A first
mix of four beta-multiplier units to four CTAT units gave D = 1.42, so the mix
was moved to one unit to seven. D is kept below the 1.20 to 1.30 of the plan
because the DAC tunes each band by only 1.65 to 1.8 : 1, and R >= D^2 W then
needs D <= 1.21. These scratch decks are not kept in the project, and the osc
bench repeats the measurement over every band at the same six points.

**Range flags under a frequency error (DR4).** benches/tdc_front_freq.sp at
tt: with fb 10 % slow, late was set in 23 of 23 cycles and early never, and
the reverse with fb 10 % fast. It was not run at ss or ff.

**Stopped reference (DR6).** benches/prop_dr6.sp at tt, ss, ff, ss at -40 C
and ff at 125 C and 1.71 V: with ref stopped and pfd_en high, vprop fell 455
to 657 mV below vcm. After pfd_en fell, vprop returned within 5 mV of vcm in
23 to 40 ns, and up and dn stayed below 0.35 mV.

**TDC at the corners (DR8, DR9).** The tdc bench gave a step of 9.0, 10.1 and
8.2 ps at tt, ss and ff, and read the held code unchanged at 6 to 11 ns after
the edge at each of them.

**Divider range (DR12).** benches/div_range.sp toggled from 320 MHz to
1.9 GHz input (40 MHz at stage 4) at tt, ss, ff, ss at -40 C and ff at 125 C
and 1.71 V. It was not run at ff, 125 C and 1.89 V.

**vcm buffer (DR13).** A scratch run of the bias block moved vcm by -1.0 and
+1.2 mV for a steady 60 uA sink and source, and by 62 mV for a 60 uA step,
recovering without ringing.
