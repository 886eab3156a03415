=====================
Artoq design review
=====================

1. Findings
===========

The plan was broken on purpose before design: concrete cases were worked
through it by hand at the worst corner, and each fault that could be shown is
kept below with its fix and the run that covers it. A run named here is a
schematic simulation unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One MOS varactor's bell-shaped slope leaves 0.31 to 0.79 of the
       mid-window gain 0.36 V away, so at ss the bandwidth falls to 0.73 to
       1.29 MHz and the margin to 49 to 53 deg.
     - serious
     - Three varactor slices with gate biases about 0.3 V apart; the
       locking band's gain held within 15% over 0.5 to 1.3 V.
     - Oscillator bench, fed by the bias block: row gain_window on the local
       gain at 0.54, 0.9 and 1.26 V, now 190 MHz/V +-15% (see R17).
   * - R2
     - The varactors' wells and the pump add about 0.23 pF to C2, and a
       20 ns varactor bias pole sits near 8 MHz; margin falls to 50 to
       55 deg.
     - serious
     - C2 is drawn as 0.79 pF less the node's own capacitance; Rb (Cs + Cv)
       under 8 ns.
     - Loop filter and oscillator netlists. The model's margin row is not
       built yet.
   * - R3
     - Sampling fb/2 sees slips only; a loop held 20 MHz off reports lock.
     - serious
     - Phase window in the PFD (`outside`); lock after 64 good cycles, loss
       on a slip or 4 of 16 cycles outside.
     - PFD bench (outside at 0.5 and 2 ns offsets). Logic bench cases
       slip, relock, slipping_loop, outside_pattern (3 of 16 keeps lock,
       4 of 16 loses it) and outside_held (a loop held 1.5 ns off without
       slipping never locks and ends in lock_fail).
   * - R4
     - A band 50 MHz short passes the search and then hangs.
     - serious
     - Search fails 50 MHz off (see R18); release times out after 8 us
       with lock_fail.
     - Logic bench cases bands_high, bands_low, near_high_56, near_low_56
       and outside_held (lock_fail).
   * - R5
     - A window synchronised to the feedback counts in twos.
     - serious
     - Count the 200 MHz tap in its own domain.
     - Logic bench cases tap_phase_0 to tap_phase_3 (odd sums at each
       quarter of a tap period).
   * - R6
     - Tank readers with gates on a 0 V common mode have no headroom at ff
       and hot.
     - serious
     - Driver and peak detector AC-coupled and biased at their own levels.
     - Quadrature and peak detector benches; crossing runs not done yet.
   * - R7
     - 200 ohm stages load the followers to clipping; duty error up to 7%.
     - serious
     - Stages of about 500 ohm; followers at 3.0 mA; the bench drives the
       network through the transistor driver.
     - Rows iq_phase_error and duty_cycle.
   * - R8
     - A 2.0 mA tail cannot reach the 0.45 V set point when cold.
     - serious
     - Tail 1.2 mA nominal, trim 0.6 to 1.8 mA.
     - Oscillator bench, amplitude at both trim ends (0.01 to 0.30 V at
       code 0, 0.56 to 0.86 V at code 15 over tt, ss and ff).
   * - R9
     - CI would take about 41 minutes.
     - serious
     - The whole-loop deck runs 1.0 us after a 20 ns step-rate pilot.
     - CI duration (23 and 27 minutes in two clean-clone runs) and the
       whole-loop run's own time (21.8 and 25.2 minutes on one core, the
       second with other simulations on the machine), recorded in the
       README.
   * - R10
     - Bank off-nodes pulled to VDD overstress the switch oxide at ff.
     - minor
     - Pull to vmid.
     - Oscillator bench, largest off-switch drain-gate voltage (1.65 V at
       ff).
   * - R11
     - Re-trimming after band search moves the frequency.
     - minor
     - Trim once, before the band search.
     - Logic, not built yet.
   * - R12
     - Feedback-domain flops unknown in reset; COUNT too narrow.
     - minor
     - Asynchronous reset released through a synchroniser; signed COUNT.
     - Row logic_reset (reset test, tap and fb stopped: no unknown
       output), logic bench case reset_in_search.
   * - R13
     - Static phase offset was not budgeted.
     - minor
     - 10 ps budget; pump mismatch under 2% over the window.
     - Loop bench (static offset -1.64 ps at tt in the clean-clone CI run)
       and the pump mismatch target (0.03 to 0.52% over 0.5 to 1.3 V).
   * - R14
     - The idle-branch buffer must follow 0.5 to 1.3 V at 1.71 V.
     - minor
     - Rail-to-rail input.
     - Pump mismatch target at 0.5 and 1.3 V, recorded.
   * - R15
     - Gain within 20% in every band is impossible (gain goes with f cubed).
     - minor
     - Gain is held for the band that locks near 3.2 GHz.
     - Oscillator bench.

2. Second review
================

A second reading of the plan found the two cases below. Each was run in the
shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The band is searched cold and locks near 1.26 V. Warming to 105 C
       with the band fixed raises the coil's resistance and lowers the
       frequency, so lock needs more than the window and the pump give.
     - serious
     - The tail reference rises with temperature like the coil's loss
       (PTAT, 3.3e-3/K), and the varactor biases are fixed voltages with no
       slope; lock points at 0.54, 0.9 and 1.26 V.
     - make drift (benches/drift.py --tail block, schematic, five process
       and supply cases): the lock voltage of a fixed band moves -110.7 to
       +92.8 mV from one temperature end to the other, within +-120 mV.
       Row control_window on the model bench, searched at one end and held
       at the other.
   * - S2
     - Bandwidth and margin judged only at the lock voltage each corner
       happens to reach miss a die that locks at the edge of the window,
       where the gain has sagged.
     - serious
     - The oscillator bench measures the locking band's local gain at 0.54,
       0.9 and 1.26 V at every corner (row gain_window). The model must
       report the worst bandwidth and margin of the three.
     - Row gain_window; rows bandwidth and phase_margin on the model
       bench, worst of the three gains.

3. Third review
===============

The changes after the first loop (temperature, supply-independent references, 190 MHz/V, both tap edges counted, the loop at every corner) were reviewed again by hand from the plan and the first loop's figures. Each finding below names the run or test that covers its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - Both edge counts are always equal: a window synchronised to one
       tap edge makes every sum even, so a count is worth 12.5 MHz.
     - serious
     - Each counter has its own window synchroniser on its own edge.
     - Logic bench cases tap_phase_0 to tap_phase_3 (odd sums, 513 and
       1026); the planted fault logic_shared_window, which shares one
       synchroniser, is caught.
   * - R17
     - vmid and the varactor biases follow the supply (vmid 0.855 V at
       1.71 V); the 67 MHz band step was no bound.
     - serious
     - vmid and the varactor biases from a pnp bandgap, independent of
       the supply; gain raised to 190 MHz/V.
     - Bias bench: vmid 0.896 to 0.908 V over 1.71 to 1.89 V, -40 to 105
       C and the three corners. Row gain_window (161.5 to 218.5 MHz/V) on
       the oscillator bench at tt, ss and ff; row control_window on the
       model bench, at each corner and searched at the other end of the
       temperature range. vvar2 at 1.65 V still moves 5 to 17 mV with the
       supply (listed in the failures).
   * - R18
     - At 10 counts a band 55 MHz off passes; an 8-bit COUNT wraps, so a
       dead or half-rate tap reads on target.
     - serious
     - Fail at 50 MHz (a 256-cycle check of the chosen band, 16 counts of
       3.125 MHz, so quantisation cannot move 45 or 56 MHz across it);
       full-width compares; COUNT saturates.
     - Logic bench cases near_high_45, near_low_45, near_high_56 and
       near_low_56, each at four tap phases, dead_tap and half_rate_tap
       (COUNT -128).
   * - R19
     - A start from the oscillator bench's lock voltage spends the
       settling budget (121 mV off at tt).
     - serious
     - Each corner's whole loop starts from its own recorded lock
       voltage.
     - Row lock_every_corner. Not met: the whole loop on the new blocks
       needs 38 to 43 minutes a corner, over its limit; the presets come
       from 1.0 us whole runs by hand at each corner (1.5 us at ss);
       listed.
   * - R20
     - The CPU budget does not close on 2 cores.
     - serious
     - Recorded presets so the whole loop starts at once; CPU sum
       recorded with each CI run.
     - CI's CPU sum in the README. Not met: half the CPU sum plus the
       longest bench is about 118 minutes in the last clean-clone run
       (196 CPU minutes, the loop bench 20 minutes a corner); listed.
   * - R21
     - The first loop's filter (b = 14) leaves 55.0 deg once the PFD's
       sampling and the tuning pole-zero pair are counted.
     - serious
     - b = 20: R 22.3 kOhm, C1 16.0 pF, C2 0.84 pF in total (0.151 pF
       drawn beside 0.689 pF of node capacitance at tt).
     - Row phase_margin on the model bench, worst of the gains at 0.54,
       0.9 and 1.26 V, with both delays and the measured node
       capacitance.
   * - R22
     - Warmed from a cold calibration at ff and 1.71 V, the CML divide-
       by-2 chattered and the feedback counted 14 to 16.
     - serious
     - Tank amplitude held over temperature by a PTAT tail (3.3e-3/K);
       divide-by-2 mended to divide from half the nominal drive up.
     - Divider bench (python3 benches/dividers.py --short, schematic, bias
       block in the bench): no failure at 0.095, 0.19 and 0.34 V from 2.8
       to 3.6 GHz at tt, ss, ff and the four crossings, divide16 exact;
       the full sensitivity curve below half drive was not run on the
       final divider. Ten transistor cycles (row lock_count) at every
       corner.
   * - R23
     - At ff and -40 C the loop deck's operating point fails and the
       transient fallback drops the .ic values.
     - serious
     - A nodeset on vctrl, the filter node and the bank switches' inner
       nodes; the loop bench prints vctrl at t = 0 and fails when it is 5
       mV off.
     - The ff pilot converges by dynamic gmin stepping and starts at
       0.746 V for a 0.746 V preset (loop bench pilot, ff, schematic).
   * - R24
     - The drawn cell's wiring and its linear array: every buffer node
       gains 4 to 5 fF, and the ring's end branches and end buffers see
       other neighbours than the middle ones, so the extracted quadrature
       drifts from the schematic's, most at ss, where each buffer stage's
       pole sits near 3.2 GHz.
     - serious
     - Node tracks between vss shields, capacitor drops of one length,
       shields between and beside the buffers, short buffer wiring (each
       stage a tile), low-threshold devices with 0.15 um nfets, and the
       output stage coupled and self-biased as the gain stages.
     - Row phases_iq_phase_error on the extracted cell (network bench, 10
       samples, three corners) and iq_phase_error and duty_cycle with the
       cell extracted in the quadrature bench.
   * - R25
     - The sum of the two tap counts fed the sequencer's comparison in the
       same reference cycle, 10.6 ns at the slow corner with the derate,
       and a crossing bound of one tap period was set on the counts' path
       into the reference domain, where they hold still for two cycles.
     - serious
     - The sum is registered in the reference domain, ready by the fifth
       cycle after the window closes and read on the sixth; each crossing
       is bounded by the capturing clock's period, with no hold check.
     - Rows flow_setup_slack, flow_hold_slack and flow_violations (flow
       bench, routed, slow and fast each loaded alone): 0.2457 ns, 0.1558
       ns, no violation; the logic bench (row logic_bench) and the reset
       test on the registered sum.
   * - R26
     - The analog top had one enable, en, for the bias, the oscillator and
       the peak detector, so the logic's oscillator_enable drove nothing
       and the oscillator started with the bias, unlike the logic bench's
       stand-in.
     - minor
     - The top's oscillator_enable port feeds the oscillator's enable; en
       keeps the bias and the peak detector.
     - The loop bench's pilot and ten cycles on the new wiring (row
       lock_count, every corner); the logic bench's stand-in oscillator
       runs only with both enables high.

4. Review of the signed integer loop
====================================

The landed integer loop was read again by reviewers who had no part in it,
one each for the circuits, the model and its benches, and the logic, and
the plan's next parts by a fourth. Each finding below was checked against
the project's files or recomputed before its fix. R38 to R41 concern
fractional mode, which runs on the model and in the logic; its transistor
parts are not built yet. R43 was found by the logic bench while fractional
mode was built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - The pair's \|Vgs\| and \|Vds\| were estimated at 2.0 to 2.3 V at the
       start code (trim 15), over the 1.8 V devices' 1.95 V, and no bench
       measured the pair's stress.
     - serious
     - The oscillator bench prints the pair's largest \|Vgs\|, \|Vgd\| and
       \|Vds\| and each varactor's gate-to-well voltage at trim 0, 15, the
       calibrated code and every code the trim visits. Measured, the
       estimate was high: 1.522 (tt), 1.457 (ss) and 1.589 V (ff), at
       trim 15. The trim now starts at 8 and rises only where the
       amplitude is short.
     - Own row pair_stress (at most 1.95 V, oscillator bench, every
       corner) and its check at every crossing in make crossings.
   * - R28
     - At ff, 1.89 V, -40 C with res and cap high, vvar2 rang +225, -161
       and +57 mV and was 38 mV high at 1.0 us; the crossing record gave
       "inf" for its start-up and counted no miss.
     - serious
     - The varactor ladder is four 10 uA copies in parallel and the
       start switches are wider, so the shorted filter capacitors charge
       without railing the regulator; the core's compensation is 0.25 pF.
       Every output settles within 1% by 852 ns (ss, -40 C) at every
       corner and crossing (430 ns at the case above).
     - Bias bench's start-up check in make crossings, where an unsettled
       start-up is a miss; tests/test_crossings.py.
   * - R29
     - The filter timer ran on the constant-gm current and ran out 4.66
       us after en, after band search had begun, and the top filter
       switch (low-Vt) leaked at ff, 105 C (vvar2's filter 1.2 against
       3.7 MOhm).
     - serious
     - The timer charges from a copy of the pump reference (0.4 vdd over
       res_high_po) and opens every switch at once 637 to 1221 ns after
       en, after the biases settle and before the trim at 1.5 us; the top
       switch is standard-Vt (3.52 MOhm at that crossing).
     - Bias bench's timer and filter-impedance checks at every corner and
       crossing in make crossings.
   * - R30
     - ibias_drv moved from 32.5 to 81.8 uA over the crossings, while the
       quadrature bench fed the driver an ideal 50 uA.
     - serious
     - The driver's current comes from the pump reference through an
       NMOS mirror, 39.6 to 60.3 uA over corners and crossings; the
       quadrature bench takes it from the bias block.
     - Rows iq_phase_error and duty_cycle with the bias block in the
       quadrature bench, and supply_ripple with a bias block on each
       copy's rail; power at ff's models, 1.89 V and 105 C in
       runs/power.txt (make power).
   * - R31
     - up and dn carried 4 fF wire estimates in the top wiring and upb and
       dnb none.
     - minor
     - 4 fF on all four, in the top wiring and the PFD bench. The 9.5 ps
       static offset at ff with res and cap high is not from the loads
       (9.9 ps before).
     - PFD bench's static offset at the crossings in make crossings.
   * - R32
     - plots/phase_noise.png predated the bias filters: its total
       integrated to about 7 ps against the printed 0.57 ps.
     - minor
     - Each typical model run draws the plot and writes its data beside
       it, stamped with the revision and the jitter figure;
       plots/phase_noise.png is the CI run's of cd23b38 (0.575 ps).
     - tests/test_modelbench.py integrates the committed plot's data to
       its stamped figure, and a run's data to the figure it printed.
   * - R33
     - The model's C2 came from an AC analysis about a point where the
       tank does not oscillate, 0.669 pF in all against 0.84 pF designed,
       which was thought to read the margin about 2.5 deg high.
     - minor
     - The node's capacitance is taken from a transient charge step with
       the oscillator running at 0.54, 0.9 and 1.26 V. It reads within 4%
       of the AC figure (0.60, 0.50 and 0.41 pF at tt), so the margin
       moved by at most 0.3 deg; the 0.84 pF design figure came from an
       earlier revision. C2 and the tuning pair are printed beside the
       rows.
     - Row phase_margin (61.8, 62.9, 59.6 deg); the test in
       tests/test_modelbench.py that reproduces the printed bandwidth and
       margin from the printed parameters at each corner.
   * - R34
     - A slipped model or run put NaN into the agreement, which np.max
       carried into model_error_pct while the bench exited 0.
     - minor
     - A non-finite cycle in either response is an error that names the
       count of such cycles.
     - tests/test_loopbench.py (a slipped response in either argument
       fails).
   * - R35
     - The ten-cycle correction had no reference: from a stale lock
       voltage the loop corrected upward whatever the feedback's error,
       and ff's preset used band 5 where the oscillator bench calibrates
       band 6.
     - serious
     - The whole loop judges the correction, the mean frequency over its
       first ten feedback cycles less 32 x fref, signed toward the initial
       error. A run whose vctrl over its last 100 ns lies more than 5 mV
       from its preset fails as stale. Presets re-recorded on this
       revision from each corner's calibrated band and trim (ff on band
       6).
     - Rows lock_correction and lock_count from the whole loop at every
       corner; tests/test_loopbench.py (sign either way, a stale preset
       either side).
   * - R36
     - A slip on the 64th good cycle declared lock and was never
       reported, because the sequencer tested only achieved on the edge
       where the slip cleared the run count.
     - serious
     - Lock is declared on the edge that registers the 64th good cycle,
       never on one that registers a slip or an outside cycle.
     - Logic bench cases slip_run_63, slip_run_64 and slip_run_65; on the
       earlier logic the slip on the 65th verdict was never reported.
   * - R37
     - With high never rising the trim stepped 15, 7, 11, 13, 14, 15;
       with high rising late STATUS flagged a short amplitude while the
       trim ended at 6; each bit rested on one sample of high.
     - serious
     - The trim starts at 8 and works upward, keeping the highest code at
       or below the set point (the benches' rule; the earlier logic kept
       the code above it). Each bit is a majority of 4 of the window's
       last 7 samples, and STATUS bit 4 is set only when the trim ends at
       15. A start clears COUNT.
     - Logic bench cases amplitude_short, high_never, high_late and
       high_glitch.
   * - R38
     - Fractional mode's quantization noise was integrated two-sided,
       1.41 times low.
     - serious
     - A modulus step of one oscillator cycle (a CML 2/3 cell at 3.2 GHz)
       and a third filter pole in fractional mode, planned at 25 MHz
       (21.2 kOhm, 0.3 pF) where the plan had 40 MHz. The model's
       quantization density is the one-sided one.
     - A known answer of the density at a sixth of the PFD rate, and the
       classic MASH's own sequence against it within 5%
       (``tests/test_fractional.py``); rows frac_jitter, frac_bandwidth
       and frac_phase_margin, the jitter from the RTL's own sequence
       through the edge model.
   * - R39
     - The doubler's duty error and the offset current reach the spur
       limit.
     - serious
     - The third pole, and an offset of 5 uA at a 100 uA pump copied from
       the pump's reference, sized on the model; both spurs counted.
     - Row frac_reference_spur, the 100 and 200 MHz spurs of the
       oscillator-side ripple at 45 and 55% duty.
   * - R40
     - The fractional feedback clock is 3.75 ns at its shortest, and the
       slip check never alternates in fractional mode.
     - serious
     - The flow constrains the feedback at 3.125 ns (3.75 less the
       0.625 ns reload lead) and the modulator is pipelined bit by bit.
       The slip check alternates in both modes, sampled on the delayed
       reference in the gaps between feedback edges; ``outside`` is
       ignored in fractional mode.
     - The flow rows; logic bench cases fractional_slip_45 and
       fractional_slip_55; the RTL's stream against its mirror
       (``tests/test_modulator.py``).
   * - R41
     - The spread and the target's rounding overflow the control window.
     - serious
     - Band search aims at 32 x N rounded (the spread's centre), and where
       lock would be declared the window flags are read: one set steps
       the band once toward the window, holds 20 cycles and relocks.
     - Row frac_control_window (three channels, the spread's low end,
       searched at the other temperature end); logic bench cases
       window_integer and window_fractional.
   * - R42
     - A run from a stale preset hides its own step response (about 8% of
       a 50 ps step each 1 mV).
     - serious
     - Lock, count and correction come from the whole loop started at the
       recorded lock voltage with a 100 ps error, which fails a stale
       preset; the agreement stays with the settling run and its still
       run.
     - Rows lock_typical, lock_every_corner, lock_count, lock_correction,
       power and model_agreement at every corner.
   * - R43
     - With the doubler the slip check toggled on every second feedback
       edge and sampled once a reference period, so one dropped feedback
       pulse went unseen.
     - serious
     - The divided feedback toggles on every feedback edge and, with the
       doubler, is sampled on both edges of the delayed reference, so
       every two successive samples must differ.
     - Check pulse_caught of logic bench cases fractional_slip_45 and
       fractional_slip_55.

5. Review before fractional mode in transistors
===============================================

One reviewer who had no part in the plan read the requirements, the
fractional-N plan, the draft of the transistor work and the landed
fractional model and logic, and worked each case by hand from the
project's fitted values and the kit's Liberty tables. A second read the
landed fractional logic and ran its own Icarus cases on a scratch copy.
Each finding was checked against the project's files. R44, R46, R48 and
R49 are repaired with the parts they concern, which are not built yet;
their last column names the part and the row that will carry each. R50 to
R52 concern the co-simulated fractional loop and are not yet listed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R44
     - The third pole's capacitor is the oscillator's own node: with a
       0.3 pF capacitor added behind R3 at 21.2 kOhm the pole falls to 9
       to 11 MHz and the margin to 47 to 51 deg.
     - serious
     - No capacitor drawn; R3 near 12 kOhm against the varactor gates, a
       bypass switch under 1 kOhm, the model's node split as built and
       fitted at each corner, R3's noise counted.
     - Not built yet: the loop filter's R3 and switch. Rows
       frac_phase_margin and frac_jitter on the fitted split, and a test
       that reproduces the printed margin from the printed node values.
   * - R45
     - The doubler's delay line spreads 1.85 to 4.1 ns over the corners;
       at ss with a 55% reference duty the delayed falling edge leaves the
       slip compare 0.4 to 1.4 ns where it needs 1.3 to 1.6 ns, so a slip
       is flagged every cycle and lock is never declared.
     - serious
     - The samples are compared on the delayed reference's rising edge in
       its own domain, and only the result crosses to the reference's
       domain, through one flop (5.9 ns before the reading edge on a
       4.1 ns line). The SDC clocks the delayed reference on its own, 1.85
       to 4.1 ns late, with the reference's duty at 45 to 55%.
     - Logic bench cases slip_short_line_45, slip_short_line_55,
       slip_long_line_45, slip_long_line_55 and their fractional twins,
       with check crossing_settled (every delayed-domain flop read by the
       reference domain settles 2.0 ns before the reading edge; the old
       compare settled 0.40 and 1.40 ns before it on the long line); the
       flow rows.
   * - R46
     - The co-simulated loop bench as drafted cannot measure the fractional
       count or cycles: the bridges' default thresholds clock every
       modulator flop twice, the 1 V modulus bits reach the divider about
       3.1 ns after the edge, and the modulator starts out of its sequence.
     - serious
     - Both thresholds at vdd/2, the modulus at vdd with 0.1 ns edges and
       the routed delay, the modulator pre-clocked by the bench's wrapper,
       its clock edges counted against the feedback's.
     - Not built yet: the fractional transistor loop bench. Rows
       frac_count and frac_cycles, and the bench's edge-count check.
   * - R47
     - The CPU budget had no room for the transistor fractional loop, and
       the new divider chain enlarges every whole-loop netlist.
     - serious
     - A line for each bench. The model bench's BLAS threads and cold-start
       imports cut (figures equal). Not yet done: the settling run's
       oscillator and dividers as one block emitting fb, and a whole loop
       on the new divider chain within its 15-minute line (its 20 ns pilot
       at ff ran 2.6 times slower than on divide2 and divide16).
     - Open: the budget item in the pending list, until a clean clone
       meets every line.
   * - R48
     - A window at vmid +- 0.3 V does not hold the control window against
       drift and spread: searched hot at ff and cooled at the spread's low
       end, vctrl reaches about 0.43 V.
     - serious
     - Thresholds at about 0.68 and 1.14 V, read at the spread's centre.
     - Not built yet: the window comparators. Row frac_control_window with
       a channel placed just inside each threshold by the model bench.
   * - R49
     - The pump sets most of the jitter in both modes (0.41 to 0.61 ps of
       0.52 to 0.70 ps in integer mode); its in-band figure of merit is
       about -217 dBc/Hz.
     - moderate
     - The pump's noise found by device at the pulse's bias points and
       cut (gate-line filters, degeneration, a shorter reset overlap).
     - Not built yet: the pump's noise cut. Rows jitter and frac_jitter
       with their stretch rows, and the model's share by source.
