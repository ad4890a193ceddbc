.. ------------------------------------------------------------------------------
.. crossings.rst   Block benches at the crossings of the ranges
.. ------------------------------------------------------------------------------

=======================
bhiclk crossing runs
=======================

1 Points
========

The sign-off corners move process, supply, temperature and the passives
together: ss at 1.71 V and 125 °C with res and cap high, ff at 1.89 V and
-40 °C with res and cap low. Each block's shortest bench was run once more,
outside sign-off and CI, at the points where those ranges cross. Two points
pair the process with the other temperature end at low supply, and two more
set the passives against the transistors, at the temperature end that pushes
the ring's range hardest.

The points are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 10 12 10 10 40

   * - Point
     - Process
     - Res, cap
     - Supply
     - Temp
     - Header
   * - ss_cold
     - ss
     - high
     - 1.71 V
     - -40 °C
     - signoff sim, corner ss at temp = -40
   * - ff_hot
     - ff
     - low
     - 1.71 V
     - 125 °C
     - signoff sim, corner ff at vdd = 1.71 and temp = 125
   * - ss_hot_rc_low
     - ss
     - low
     - 1.71 V
     - 125 °C
     - written by the driver, in the sign-off form
   * - ff_cold_rc_high
     - ff
     - high
     - 1.71 V
     - -40 °C
     - written by the driver, in the sign-off form

``make crossings`` runs every point, two at a time, through
benches/crossings.sh. The osc and tdc benches are the sign-off command
benches. Where a sign-off corner reaches the point with ``--at``, they run
under ``signoff sim``. The crossed passives have no sign-off corner, so the
driver writes the kit header of the point and calls the bench script with the
variables that sign-off would set. The plain decks (div_range, div_cell,
outbuf_duty, tdc_front_freq and the proportional-path decks) get the same
header in place of their own model line, supply and temperature. The kick
bench runs the ring deck first and then the kick deck in the band that it
picks, as benches/prop.sh does.

2 Benches and limits
====================

Each block is judged against the specification's rows where its bench prints
one, and otherwise against its budget in the architecture (Blocks and ports,
and Budgets). The table lists the figures that were judged.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Block
     - Bench
     - Figure
     - Limit or budget
   * - ring, dac8, bias
     - osc
     - fmin, fmax, band overlap
     - 640 MHz or less, 960 MHz or more, 30 % or more (specification)
   * -
     -
     - fixed-code drift D, -40 to 125 °C
     - 1.18 to 1.25
   * -
     -
     - R / (D² W)
     - 1 or more
   * -
     -
     - K, DAC step at 800 MHz
     - about 180, about 2.0 MHz
   * -
     -
     - bias current
     - 0.4 mA
   * - tdc_core
     - tdc
     - effective step
     - 20 ps or less (specification)
   * -
     -
     - TA gain, latency
     - about 7, 3 ns or less
   * - tdc_front
     - tdc, tdc_front_freq
     - range flags
     - ±80 ps, one sign at a 10 % frequency error, cleared by pfd_en
   * - tspc_div2, divider16
     - div_range, div_cell
     - toggles and ratios
     - every stage over its own range, stage 1 to 1.25 times the ring top
   * - outbuf
     - outbuf_duty
     - duty cycle at 960 MHz
     - 45 to 55 %
   * - pfd
     - prop_pfdcp
     - reset pulse
     - 80 to 200 ps
   * - chargepump
     - prop_icp
     - Icp, up and down mismatch
     - 50 µA at typical, 5 % or less
   * - v2i
     - prop_v2i
     - gm, nonlinearity over ±0.2 V
     - about 160 µS
   * - pfd, chargepump, v2i
     - kick
     - β
     - 0.21 to 0.29

3 Results
=========

Every figure below is from the schematic, with the kit's models and estimated
wire loads, from runs of benches/crossings.sh (the driver of ``make
crossings``) on this version of the blocks, except where section 5 says
otherwise. A dash marks a bench that was not run at that point. The result
column judges the worst of the four points.

.. list-table::
   :header-rows: 1
   :widths: 14 24 11 11 11 11 18

   * - Block
     - Figure
     - ss_cold
     - ff_hot
     - ss_hot_rc_low
     - ff_cold_rc_high
     - Result
   * - ring, dac8, bias
     - fmin (MHz)
     - 221.1
     - 568.1
     - 508.0
     - 257.3
     - met
   * -
     - fmax (MHz)
     - 1069.5
     - 2046.7
     - 1787.1
     - 1271.5
     - met
   * -
     - band overlap (%)
     - 86.6
     - 86.1
     - 86.4
     - 85.6
     - met
   * -
     - drift D
     - 1.219
     - 1.235
     - 1.282
     - 1.207
     - missed at ss_hot_rc_low (1.18 to 1.25)
   * -
     - R / (D² W)
     - 1.183
     - 1.037
     - 0.958
     - 1.198
     - missed at ss_hot_rc_low (1 or more)
   * -
     - K
     - 183.7
     - 181.1
     - 184.1
     - 181.3
     - met
   * -
     - DAC step at 800 MHz (MHz)
     - 2.08
     - 1.77
     - 2.03
     - 2.17
     - met
   * -
     - ring sensitivity ε
     - 0.808
     - 0.681
     - 0.683
     - 0.793
     - printed
   * -
     - bias current (mA)
     - 0.161
     - 0.351
     - 0.375
     - 0.153
     - met (0.4 mA)
   * -
     - ring current (mA)
     - 0.603
     - 0.951
     - 0.822
     - 0.577
     - met (1.7 mA)
   * - tdc_core
     - effective step (ps)
     - 11.0
     - 9.8
     - 13.4
     - -
     - met (20 ps)
   * -
     - TA gain
     - 7.24
     - 6.09
     - 6.97
     - -
     - met
   * -
     - latency (ns)
     - 5.33
     - 2.92
     - 4.56
     - -
     - missed at both ss points (3 ns)
   * -
     - outputs held
     - 1
     - 1
     - 1
     - -
     - met
   * - tdc_front
     - early flag (ps)
     - -106.7
     - -72.2
     - -118.1
     - -
     - off ±80 ps at every point run
   * -
     - late flag (ps)
     - 106.1
     - 72.2
     - 117.5
     - -
     - off ±80 ps at every point run
   * -
     - flags of one sign at 10 %
     - 1
     - 1
     - 1
     - -
     - met
   * -
     - flags set while disabled
     - 0
     - 0
     - 0
     - -
     - met
   * -
     - flags cleared by pfd_en
     - 1
     - 1
     - 1
     - -
     - met
   * - divider16
     - failed points, 320 to 1900 MHz
     - 0
     - 0
     - 0
     - -
     - met
   * -
     - clk to fb at 800 MHz (ps)
     - 745
     - 566
     - 729
     - -
     - printed
   * - tspc_div2
     - failed rated points
     - 0
     - 0
     - 0
     - -
     - met
   * -
     - stage 1 toggles at 2.5 GHz
     - 1
     - 1
     - 1
     - -
     - met
   * -
     - stage 4 toggles at 10 MHz
     - 1
     - 1
     - 1
     - -
     - met
   * - outbuf
     - duty at 960 MHz (%)
     - 47.2
     - 46.3
     - 46.3
     - -
     - met (45 to 55 %)
   * -
     - bench checks failed
     - 0
     - 2
     - 0
     - -
     - 2 points missed at ff_hot
   * - pfd
     - reset pulse, up (ps)
     - -
     - 144
     - 184
     - -
     - met (80 to 200 ps)
   * -
     - reset pulse, down (ps)
     - -
     - 150
     - 190
     - -
     - met (80 to 200 ps)
   * -
     - gain peaking near zero
     - -
     - 1.12
     - 1.12
     - -
     - printed
   * - chargepump
     - Icp up (µA)
     - 43.2
     - 65.7
     - 69.2
     - 41.3
     - printed, β judges the gain
   * -
     - up and down mismatch (%)
     - 2.1
     - 3.5
     - 1.8
     - 1.2
     - met (5 %)
   * - v2i
     - gm (µS)
     - 125
     - 147
     - 161
     - 119
     - printed, β judges the gain
   * -
     - nonlinearity over ±0.2 V (%)
     - 0.73
     - 0.52
     - 1.75
     - 0.94
     - met
   * -
     - offset at vcm (mV)
     - -7.1
     - 15.6
     - 7.9
     - -9.5
     - printed
   * - pfd, chargepump, v2i
     - band of the kick run
     - 7
     - 0
     - 1
     - 6
     - printed
   * -
     - β
     - 0.274
     - 0.223
     - 0.249
     - 0.270
     - met (0.21 to 0.29)

4 Misses
========

The figures below miss a row or a budget at a crossing point. None of them
was mended, because each needs more than a small change to one block. They
are kept as rows of this table and stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 14 20 22 44

   * - Block
     - Point
     - Figure
     - Cause
   * - bias, ring
     - ss_hot_rc_low
     - drift D 1.282, R / (D² W) 0.958
     - The beta-multiplier current goes as 1/R² and the CTAT current as 1/R,
       so low res raises the beta share of vbr and with it the drift. The
       budget of 1.18 to 1.25 holds at the six sign-off points and at the
       other crossings (1.207 to 1.235). A mix that holds at low res too
       needs the CTAT resistor to track the beta one, and every osc point
       run again.
   * - tdc_core
     - ss_cold, ss_hot_rc_low
     - latency 5.33 ns and 4.56 ns
     - The 3 ns budget is already missed at the ss corner (4.27 ns). Cold
       slow transistors lengthen the arbiter line further. The logic samples
       the held code on the falling edge of ref, 10 ns after the edge, so the
       loop still reads a settled code.
   * - tdc_front
     - ss_cold, ss_hot_rc_low
     - flags at ±106 ps and ±118 ps
     - The flags are planned at ±80 ps and trip at 61 to 110 ps over the
       sign-off corners. Slow transistors with low MIM loads move them past
       that range. Between the TDC's full scale (8 steps either side, 88 ps
       at ss_cold and 107 ps at ss_hot_rc_low) and the flags, the code
       saturates with the sign of the error, so the loop pulls the right way
       but only at the saturated rate.
   * - outbuf
     - ff_hot
     - duty moved by -2.89 points at 960 MHz and -2.41 at 800 MHz
     - The bench's own check allows 2 points. The duty cycle stays at 46.3 %,
       inside the 45 to 55 % budget. With the slow ring edge the first
       stage's threshold sets the shift, which runs from +1.32 points at
       ss_cold to -2.89 at ff_hot. A threshold move alone trades one end for
       the other, so the first stage needs a faster input edge.

5 Runs not made
===============

At ff_cold_rc_high only osc, prop_v2i, prop_icp and the kick bench were run,
the benches of the blocks whose passives set their behaviour (res_high_po in
bias, pump and V2I, MIM in the ring bands and the pump filter). The TDC's MIM
latch loads are high there, which raises the TA gain and lowers the step, so
the tdc bench was left out. prop_pfdcp was not run at ss_cold, where the kick
bench covers the PFD and pump. The tdc and tdc_front_freq runs at
ss_hot_rc_low were made on the tdc_front before its fast edge-path gates; the
other points ran on the current one.
