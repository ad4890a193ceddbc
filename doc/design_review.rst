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
   * - FR1
     - The ten-cycle transistor run was entered 1.1 to 3.4 ns from its planned
       phase, because PWL replays of the register writes in the oscillator
       runs did not reproduce the whole loop's fb phase, so it counted 129 to
       131 output cycles.
     - Blocking
     - Both transistor runs start in lock by construction. A testbench
       backdoor in the co-simulation shim preloads every register that
       reaches an analog block at t = 0, the ring and divider start from node
       voltages recorded in an oscillator-part run with the same preload in
       hold, and ref is placed from that run's fb edges.
     - Loop bench: planned and measured entry errors, dac, dith and band at
       t = 0 and at the first compare, output count of the lock run, at every
       corner.
   * - FR2
     - The kick chain was sized for a ring sensitivity of 1, but the ring's
       epsilon is 0.69, so beta was about 0.16 and the loop removed 7 to 12 %
       of its error a cycle.
     - Serious
     - The V2I gain was raised from the epsilon measured at each corner.
     - Kick bench (make kick) at tt, ss and ff and both temperature ends;
       beta of the loop bench's step run.
   * - FR3
     - A carry or borrow held one extra LSB for 15 to 20 ns, a kick of 35 to
       48 ps, because the code changed on the ref edge and the dither two
       synchroniser stages later.
     - Serious
     - Code, dither and band are retimed into the div4 domain by one strobe
       and change on one div4 edge.
     - Logic testbench case across a carry and a borrow (no div4 cycle one
       LSB off); logic bench case; the logic fault that undoes the retiming.
   * - FR4
     - The lock measurement dropped trailing ref edges with no fb edge, so a
       run with fb stopped passed.
     - Serious
     - The window is tied to the last ref edges of the run, and a ref edge
       with no fb edge fails it.
     - Measurement tests with fb stopped low and stuck high.
   * - FR5
     - The raw TA offset sigma was about 26 ps, so 9 of 20 mismatch samples
       missed one step after trim.
     - Serious
     - Latch, detector and front devices sized for matching.
     - tdc bench, 20 mismatch samples at tt (raw and trimmed offsets).
   * - FR6
     - 37 devices had m=N without mult=N, so the kit drew one unit's
       mismatch for a whole array.
     - Serious
     - mult=N beside every m=N.
     - The 20-sample TDC run and the 20-sample DAC run use the corrected
       devices.
   * - FR7
     - The DAC unit's 3.8 % current sigma gave a DNL below -1 LSB in about
       5 % of parts, and the step was 1.07 to 1.46 MHz.
     - Serious
     - Full scale 1.4 Ifixed with K = 180 and larger units; K and the step
       are taken from the measured DAC.
     - dac bench, 20 mismatch samples (worst DNL and INL).
   * - FR8
     - The logic-driven interface nets had no wire load, and several size
       comments contradicted their devices.
     - Minor
     - Loads added and comments made true.
     - Reading of the netlists at the next review.
   * - FR9
     - The spur was read while the run still removed its entry error.
     - Serious
     - The spur is read on the lock run, entered in lock with no step.
     - Loop bench, lock run, every corner.
   * - FR10
     - The PFD's charge per picosecond was 1.2 to 1.4 times Icp within 50 ps
       of zero, because the reset NOR was faster with one input already low.
     - Minor
     - A reset gate whose delay does not depend on input order.
     - PFD and pump bench over +-100 ps.
   * - FR11
     - The loop bench did its numeric work in 478 lines of bash and awk with
       no tests.
     - Minor
     - Plain decks, a short driver, and the numeric work in C++ with
       known-answer tests.
     - Unit tests of bhiclk_meas.
   * - FR12
     - The loop bench took 36 minutes a corner and CI 43 minutes before the
       model, logic and flow benches existed.
     - Serious
     - Short transistor runs side by side with the settling run, and every
       bench prints its run time.
     - CI log; run_s of every bench.
   * - FR13
     - The first ring's fixed-code drift D was 1.08 to 1.11, so a ramp at ff
       could stay inside one hop window.
     - Blocking
     - The vbr mix holds D at 1.18 to 1.25 and I_FS is 1.4 Ifixed.
     - osc bench prints D, R and K at every corner; model ramp counts hops.
   * - FR14
     - A geared KI of 3 gave an integral gain above beta, so the sampled loop
       limit-cycled and never released the gear.
     - Blocking
     - Acquisition is a slew of about 0.24 MHz a cycle while a flag is set,
       tracking KI in range, the gear released at lock and lol armed after
       the first lock.
     - Logic bench (geared slew, loop closed inside the TDC range); model
       cold start at every corner.
   * - FR15
     - KI = 9 at ss gave alpha of 1/208 to 1/254, so a hop landing 0.7 LSB
       off peaked at 150 ps.
     - Blocking
     - KI set at calibration from the measured steps, and a landing budget of
       1.1 MHz.
     - Logic bench (1.1 MHz landing error, no lol; 20 LSB step, lol); model
       ramp at every corner.
   * - FR16
     - Icp came from the beta multiplier and Ictl from vbr, so beta moved 1.11
       to 1.66 times over temperature.
     - Serious
     - Icp is mirrored from vbr, and gm Rp stays on the beta multiplier.
     - Kick bench at both temperature ends at every corner; model ramp.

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
