======================
Artoq design failures
======================

1. Record
=========

Each failure met while designing is kept below with its cause and its fix.
Every run named is a schematic simulation unless it says extracted.

1.1 Oscillator
--------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - What failed
     - Cause
     - Fix
   * - A pfet_01v8 tail mirror left the tail no headroom.
     - The threshold is about 1.1 V at l of 0.5 um and more in these models.
     - Low-Vt mirror units at l = 1 um.
   * - A tail of 0.6 + 0.08 mA a code could not reach the 0.45 V set point
       at ff and -40 C (0.44 to 0.47 V at code 0).
     - The tank's loss was lower than planned (about 800 ohm effective
       against 590 ohm).
     - A floor of 0.45 mA and steps of 0.07 mA.
   * - A 90 uA trim step gave 0.94 V of amplitude at ff and code 15.
     - About 2 V then stood across the pair's gate and drain.
     - 70 uA steps, 0.83 V at most.
   * - Varactor biases at vdd/3, vdd/2 and 2vdd/3 put the gain's peak below
       1 V, and the gain collapsed above it.
     - A slice's slope peaks at vctrl of about its vvar less 0.25 V.
     - Biases raised to 0.76, 1.27 and 1.70 V.
   * - The gain fell at ss and 1.3 V.
     - The lowest slice's channel inverts there and its slope turns negative.
     - Large outer slices, a small middle slice, and vvar0 at 0.76 V.
   * - Bank steps were uneven (unit 4 gave 4.3 times unit 1).
     - The pull resistors' fixed parasitic capacitance.
     - Unit 1's MIM enlarged.
   * - Varactor biases as fixed fractions of vdd gave 108 MHz/V at ss and
       1.3 V and 113 MHz/V at ff and 0.5 V.
     - A slice's slope peak moves about -1.7 mV/K, and supply scaling moves
       the bias the wrong way at both extreme corners.
     - The biases are fixed voltages.
   * - The oscillator bench printed stray figures.
     - A `meas` in control mode prints its result as `name = value`.
     - Crossings computed with vector arithmetic.
   * - With the top varactor bias at 1.45 V the local gain of the locking
       band could not be held within 15% of 190 MHz/V at all three
       corners (best about +-20 to 25%).
     - The slices' bells move about 0.25 V between ff cold and ss hot;
       hot, the top bell sits below 1.26 V, and slice 0's inversion pulls
       the top of the window down at ss.
     - Biases 0.70, 1.20 and 1.65 V, slices of 13, 8 and 24 um2.
   * - A common varactor-bias slope of +1.2 mV/K moved the fixed-band
       lock point by +93 to +372 mV at tt.
     - Hot, the coil's loss and the lower amplitude take about 30 MHz
       off, which the bells' own movement already cancels.
     - No slope (0 mV/K).
   * - The larger slices moved the locking band to 2 at tt and 0 at ss.
     - Their added capacitance.
     - Fixed tank MIM cut from 285 to 253 fF a side.
   * - The oscillator bench at ff and -40 C never finished: the operating
       point failed gmin and source stepping at band 4, trims 0, 6, 10
       and 12, and the transient fallback ran past 30 minutes.
     - The bank switches' inner nodes hang on 100 kOhm pulls and the
       switch alone. A nodeset on all 79 nodes of the bias block did not
       help; one on the switched-on unit's inner nodes did.
     - A nodeset of 0 V on the six inner nodes in the oscillator, drift
       and loop decks; every code converges by dynamic gmin stepping.
   * - Integrated jitter of 4.0 to 6.5 ps (model bench, estimate),
       against 1.5 ps.
     - Noise of the bandgap core (0.63 uV/sqrt(Hz) at 1 MHz at tt)
       reached the varactor gates above the loop bandwidth.
     - Attempt 1: an RC low-pass on each varactor bias output
       (100 kOhm, 2.9 pF, 550 kHz): 2.87 ps at tt, bias share 2.48 ps,
       and the outputs settled in 2.4 to 3.2 us at ss; not kept.
       Attempt 2: a 27 kHz low-pass (20 kOhm and 4 MOhm res_high_po,
       1.46 pF) on each varactor bias, shorted by MOS switches until a
       timer from en runs out 2.5 to 3.6 us later: 1.47, 0.95 and
       1.70 ps (tt, ss, ff), bias share 0.12 to 0.19 ps.
   * - Jitter 1.70 ps at ff after attempt 2, the oscillator share alone
       1.63 ps.
     - Tail noise of 0.72 nA/sqrt(Hz) at 1 MHz from the bandgap core
       through np, turned into frequency through the amplitude
       (56 MHz/mA).
     - Attempt 3: a 22 kHz low-pass (4 MOhm, 1.46 pF) on the tail
       reference mirror's gates, shorted by the same timer: 0.66, 0.75
       and 0.57 ps (model bench by hand, schematic blocks; oscillator
       share 0.21 to 0.31 ps).

1.2 Driver, network and buffers
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - What failed
     - Cause
     - Fix
   * - PMOS source followers put 99 fF on each tank side and gave 0.13 V.
     - With its source near 0.85 V the gate sits near 0.1 V, where a low-Vt
       PMOS runs at low overdrive (about 5 GHz).
     - Low-Vt NMOS followers with their sources near 0.5 V (18 fF, 0.19 V).
   * - -5.5 deg of I/Q error at 0.27 V of drive.
     - The followers' second harmonic is common mode, passes the network
       unchanged and skews the buffers' edges.
     - Narrow, velocity-saturated followers at 0.19 V of drive (2% second
       harmonic).
   * - The followers' current sink doubled that harmonic.
     - It dipped into triode at the negative peak.
     - A higher source level and a lower swing.
   * - Two inverters did not reach the rails at ss, and a plain chain of four
       gave 22 to 37% duty.
     - Offsets multiply along a DC-coupled chain.
     - Each gain stage AC-coupled and self-biased.
   * - A mismatch spread of 1.9 deg.
     - Small buffer devices.
     - Larger second and third stages with nfets at l = 0.25 um (0.8 to
       1.1 deg sigma).
   * - 27% duty at ss, -40 C and 1.71 V.
     - The standard pfet has no gain there.
     - Low-Vt pull-ups.
   * - The quadrature figures failed on too few edges.
     - Ten cycles were kept and the measurement needs twelve rising edges.
     - Fourteen cycles kept.

1.3 Dividers
------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - What failed
     - Cause
     - Fix
   * - divide2's tail node sat at 0.16 V, and the output only followed the
       input.
     - The nfet's effective threshold at l = 0.15 um is about 0.7 V, not
       0.45 V.
     - The clock gates are biased by a replica, which holds the tails'
       drains near 0.3 V.
   * - divide2 did not start at ss (1.71 V, 105 C) without a 5 fC kick.
     - A four-high stack of standard-Vt devices had too little gain.
     - Low-Vt clock, track and hold devices, 0.93 kohm loads. A 3% load
       offset to break the symmetry had not helped.
   * - divide16 from kit flip-flops cost 1.6 times the CPU time.
     - 28 devices a cell.
     - Own 18-device static flip-flops.
   * - ngspice refused device lines ("unknown parameter").
     - `*` is no inline comment in ngspice.
     - Reasons beside devices follow `$`.
   * - divide2 failed at 95 mV of drive from 2.8 to 3.4 GHz at ff, 105 C
       and 1.71 V, its output at the input rate or irregular.
     - With only their own capacitance the latches free-ran at 6 to 7
       GHz, so a weak clock could not lock them, and the converter
       squared the chatter.
     - 53 fF MIM on each latch output and hold pairs 1.4 times the track
       pairs: free run 1.5 to 2.6 GHz, near half the input.
   * - With the bias block's current in place of an ideal 50 uA, divide2
       failed at 95 mV at 2.8 GHz (ff hot at 1.71 V; ss with res and cap
       low) and at 3.6 GHz (ss cold at 1.71 V).
     - The constant-gm current runs 33 to 83 uA over the crossings and
       moved the free run 2.5 times.
     - A local pfet current that falls when hot added at the diode (tails
       move 0.67 to 1.27 times), clock devices from 8 to 10 um.
   * - The dividers bench hid the divider's sensitivity.
     - It drove 0.35 V through 200 ohm from an ideal bias and counted
       only an average ratio.
     - Drive from the measured follower level and impedance (0.19 V
       nominal, 50 ohm), the bias block in the bench, every output period
       checked against two input cycles.

1.4 Phase detector and pump
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - What failed
     - Cause
     - Fix
   * - The PFD's flip-flops oscillated after reset.
     - The reset pulse was too short to clear the master latch.
     - The reset releases slowly.
   * - The reset overlap spread 2.2 times over the corners.
     - It ran through the kit flip-flop's own reset-to-Q path.
     - The up and down outputs are gated by the reset itself, with the
       delay set by a short-channel pull-up.
   * - -13 fC of net charge a cycle (about 130 ps of offset).
     - Regular PMOS switches on a mid-rail node conducted only near the rail,
       on a slow, heavily loaded node.
     - A PMOS switch in its own well tied to its source, low-Vt NMOS
       switches and a shared-drain cascode.
   * - A steady +13 fC with the switches between the sources and their
       cascodes.
     - The idle cascode's source node decays and shares its charge when it
       turns on.
     - Switches back at the drains.
   * - A residual +-2.5 fC that moved with the corner.
     - A pass-gate output fed one switch and an inverter output the other,
       so their edges differed in shape.
     - Twin final inverters with equal loads and equal switch gate areas.
   * - The pump's DC sweep needed gmin stepping at every point.
     - A cascoded PMOS leg feeds the wide-swing NMOS diode.
     - Not fixed. The sweep was coarsened to 20 mV steps.
   * - The first phase-window RC set `outside` at only 0.5 to 0.8 ns at ff.
     - The flip-flop's sampling delay adds to the RC.
     - Resized by simulation to 34.5 kohm and 45 fF.

1.5 Bias and peak detector
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - What failed
     - Cause
     - Fix
   * - Regular PMOS mirrors had no headroom.
     - pfet_01v8 needs 1.1 to 1.5 V of gate drive at 10 uA with long
       channels.
     - Low-Vt mirrors and cascodes.
   * - The bias drew 74 uA with en low.
     - The iref amplifier's input pair conducted backwards from its
       pulled-up output into its load.
     - A switch on en cuts both loads at their common source.
   * - The first rectifier had a 0.2 V offset and drifted -0.19 mV/K.
     - It ran in strong inversion at the peak.
     - A 4/0.15 um rectifier at 2.5 uA, with the replica's width chosen for
       a flat temperature response.
   * - The trip point was 0.441 V, not 0.45 V.
     - It was set from the source amplitude, about 1% above the tank's
       behind 1 kohm.
     - Set again from the tank-side amplitude.
   * - The divider taps were off by up to 24%.
     - Each res_high_po segment carries about 300 ohm of contact head.
     - Each segment is shortened by its head.
   * - vmid was 0.7% low.
     - 13 mV fell across the divider's supply switch.
     - A 160/0.5 um switch, which also cut its off leakage at ff and hot
       from 3.4 uA to 0.09 uA.
   * - iref took about 400 ns to start.
     - The amplifier slewed its 1.9 pF compensation capacitor.
     - 1 pF, with about 95 deg of margin, and 237 ns.
   * - Varactor taps at a third, half and two thirds of vdd moved the loop's
       lock voltage to 0.63 V.
     - The oscillator's slices were designed for 0.76, 1.27 and 1.70 V.
     - The taps moved to 0.4222, 0.7056 and 0.9444 of vdd.

1.6 Temperature drift bench
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - What failed
     - Cause
     - Fix
   * - The frequency read 8 MHz low 10 ns after warming.
     - A tank warmed at its cold trim grows slowly.
     - 20 ns runs, with two 4 ns windows that must agree.
   * - The drift read up to +256 mV, and at ff the lock was never reached.
     - An ideal, flat 50 uA tail bias lets the amplitude collapse at 105 C.
     - Drift is judged with the bias block's own current at each
       temperature.
   * - The required vctrl was off by up to 9.5 mV.
     - Cubic interpolation on a 0.2 V grid.
     - A run at the interpolated point, with a slope correction.
   * - A varactor-bias coefficient of -0.65 mV/K dropped the gain at ss and
       1.26 V to 124 MHz/V.
     - It moves the top slice's bell down at 105 C.
     - The coefficient is limited to -0.5 mV/K.
   * - No varactor-bias coefficient holds the lock voltage within +-0.04 V
       at ss and ff.
     - The drift comes from the amplitude and spreads with process.
     - None with the varactor biases; listed as open.

1.7 Whole loop
--------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - What failed
     - Cause
     - Fix
   * - vctrl fell from 0.87 to 0.05 V before the first reference edge.
     - The operating point left the feedback flip-flop of the PFD set, so
       the pump ran down from t = 0.
     - The loop bench starts both phase flip-flops idle.
   * - The first whole-loop run started 81 mV from lock, not 20 mV.
     - The preset lock voltage came from the oscillator bench, whose ideal
       bias sources, loads and varactor taps differ from the loop's own
       blocks. The loop locked at 0.954 V on band 3, against 0.853 V on the
       bench.
     - The preset is the lock voltage of the loop's own run.
   * - The whole-loop run took 28 to 30 minutes on one core, over its
       25-minute budget.
     - About 400 transistors at a 6.25 ps step cap, with SPARSE as the
       solver; the phase detector's kit flip-flops alone cost about 30% of
       the run.
     - Only the figures the bench needs are saved, and the deck uses KLU,
       which ran it in 22 minutes with lock figures within 0.1 ps of
       SPARSE's.
   * - The lock transient's vctrl looked like 30 mV of ripple.
     - The tank's second harmonic couples onto vctrl through the varactors.
     - The plot shows vctrl's mean over each nanosecond.

1.8 Bias references
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - What failed
     - Cause
     - Fix
   * - The bandgap core came up with its pnp emitter at 0 V.
     - Resistors written 1.08M and 1.2M, which ngspice reads as
       milliohms.
     - Written 1.08meg and 1.2meg.
   * - vvar levels were 45 mV low, with a slope error that moved with
       temperature.
     - The slope injection mirrors were sized by width and fell in other
       kit width bins than their references.
     - The mirrors keep the unit width and scale by m.
   * - ibias_vco rose 3.58e-3/K at 300 K.
     - The split resistor took 12% of the core branch.
     - 1.63 MOhm, 8% of the branch, 3.36e-3/K.
   * - Bias start-up took over 1.2 us at -40 C and 1.71 V.
     - Both regulation loops slewed at 5 V/us (2.5 uA into 0.5 pF), and
       the varactor ladder's loop waited for vmid's.
     - 5 uA tails and 0.25 pF Miller capacitors: 788 ns at worst.
   * - The tail current read as never settling at tt.
     - Trap integration left a 1% step that only the next breakpoint
       cleared.
     - The bias bench runs gear.
   * - vvar2 at 1.65 V moves 5 to 17 mV between 1.71 and 1.89 V, and its
       output impedance rises to 2.3 to 5.4 kOhm at 1.71 V.
     - Its pass device has only 60 mV across it at 1.71 V.
     - Open: a wider pass device, or the top slice moved lower.
   * - The peak detector's trip is 2.6 to 3.5% low at ff.
     - The detector's own process spread.
     - Open.
   * - With 3 pF filter capacitors vvar2 was still 7 mV off 2.6 us after
       en at ss.
     - At 1.71 V the amplifier has about 50 mV of headroom, so the
       capacitors charge at the ladder's RC.
     - 1.46 pF with 4 MOhm, and a fast-charge switch.
   * - A timer copied from vgp moved vmid and the varactor biases by
       0.4 mV 6 to 7 us after en.
     - The copy's drain entered triode at the top of its ramp and kicked
       vgp.
     - The copy is taken from vp, a diode node.
   * - PMOS fast-charge switches on a sharp inverter edge left 0.3 to
       0.4 mV on vvar1 and vvar2.
     - Their channel charge went to the filter capacitors.
     - Their gates take the timer's ramp.
   * - A 5.8 pF capacitor on the tail reference's gates held the
       oscillator's bias 3.7 mV off at ss 1.5 us after en, when the trim
       starts.
     - np carries 5 uA and slewed the capacitor.
     - 1.46 pF.

1.9 Calibration logic
---------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - What failed
     - Cause
     - Fix
   * - The logic bench's band 45 MHz above target failed its search
       instead of locking.
     - 45 MHz is 7.2 counts of 6.25 MHz, and with one count of
       quantisation the reading is 7 or 8 depending on where the tap's
       edges fall in the window, so the 8-count threshold fell anywhere
       from 43.75 to 50 MHz.
     - The chosen band is counted again over 256 reference cycles (3.125
       MHz a count) and fails at 16 counts; 45 and 56 MHz now come out
       right on both sides at four tap phases.
   * - A count read a fixed two cycles after its window closed could tear
       on a slow tap (255 to 256 read as 511).
     - No handshake from the tap domain.
     - The count is read six cycles after the window, and only from a
       counter whose acknowledgement has fallen.

1.10 Loop model
---------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - What failed
     - Cause
     - Fix
   * - The model bench at a corner ran 8.7 to 13.3 minutes (19 to 26 CPU
       minutes), against 6.
     - 138 oscillator runs of 10 ns, each started from the operating
       point with a 20 fC kick into one tank node and 6 ns of it spent
       growing; every band at 8 controls though the search reads two;
       full rows for the hold runs.
     - Open at 10.5 to 11.6 CPU minutes (6.6 to 7.1 wall, sign-off bench
       by hand with other runs beside it). Attempts: a 40 fC differential
       start with 5 ns runs counted over their last 2 ns (13.2 CPU
       minutes); the same start in the impulse-sensitivity run (15.0
       under heavier load); every band at 0.86 and 0.94 V with the
       searched band at all 8 controls and hold runs that step out to
       the controls either side of 3.2 GHz (9.8 at tt, 9.4 at ss). About
       40% of what is left is the 200-step impulse-sensitivity run and
       the PFD runs.
   * - Pump currents jumped 0.2% at tt and up to 5% at ss, with up to
       0.54 uA of idle leakage at ss.
     - gminsteps=20 made every sweep point fail fixed gmin stepping and
       fall back to source stepping or a transient operating point.
     - ngspice's default gmin stepping: smooth curves, 73 s down to 21 to
       25 s.
   * - Tail pushing read 9% high at tt (36.8 against 33.7 MHz/mA).
     - Trim 6 was still growing 6 to 10 ns after a one-node start.
     - A differential start near the amplitude.
   * - A 0.25 pC start kick left the tank at 0.32 V instead of 0.42 V for
       over 16 ns.
     - The kick overshot to 1.4 V.
     - 40 fC.
   * - The ss trim flips between 12 and 13 with the start kick.
     - Trim 13 sits within a millivolt of the 0.45 V set point, and the
       oscillator keeps a 1.6 to 2.6 mV memory of its start for over
       150 ns.
     - Open: the slow node was not found; the trim margin at ss needs a
       design look.
   * - The ff lock time moves between 12.5 and 13.2 us with a 0.28 MHz
       change in band 4.
     - Bands 5 and 6 tie at +-4 counts in the model's search at ff.
     - Open: a margin item of the band search.
   * - The tuning path's pole-zero fit missed by 21 to 76%.
     - The amplifier-driven varactor bias peaks the gate response by 4 to
       8 dB at 5 to 8 MHz.
     - The pair is matched at 2 MHz and the peak printed beside it.
   * - The model bench failed under signoff with an unknown kit inverter.
     - The sign-off netlist carries no standard cells, and the bench had
       been tried on a hand-made netlist that did.
     - The bench includes the kit's standard cells where the netlist
       lacks them, as the loop bench does.
   * - A PFD bench with a 100 ps step cap gave -0.93 fC of net charge
       against +0.30 fC at 6.25 ps.
     - Large steps miss the charge at the pulse edges.
     - 6.25 ps kept.

1.11 Loop benches
-----------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - What failed
     - Cause
     - Fix
   * - The behavioural loop locked with fb 14 ps early.
     - The behavioural fb edge rose in 88 ps against the transistor
       divider's 39 ps, and the PFD's flip-flop delays a slower clock
       edge by about 0.25 ps for each ps of rise.
     - A sharper behavioural edge (sharp = 90, 43 ps), and the settling
       run copies the transistor fb rise measured on the pilot; -1.7 ps
       at tt.
   * - The ten-cycle correction read the oscillator's start-up as a
       falling frequency.
     - The varactors' mean charge lifts vctrl by 10.3 mV as the tank's
       swing grows.
     - vctrl starts lower by the kick measured on the pilot.
   * - Settling-run fb edges were misplaced by up to 20 ps with 100 ps
       steps.
     - A trap-integrated rotor runs slow and 6 fF holds too little charge
       for the step check.
     - Phase integrated exactly against the reference, step-control
       copies of the edges, 20 ps steps.
   * - The whole loop on the new blocks needs 38 to 43 minutes a corner
       (measured, three corners side by side), over its 30-minute limit.
     - The 6.25 ps step cap, which holds the trapezoidal rule's frequency
       error to 0.13% (about 22 mV of vctrl), sets all 161,200 steps;
       each takes 3.7 Newton iterations of about 3 ms, 76% of it in the
       433 kit MOS devices.
     - Attempts on the 20 ns pilot at tt: bypass on (no gain),
       SPARSE in place of KLU (30% slower), Gear (75% slower and 0.38%
       off in frequency), a 100 ps cap (faster, 0.54% off, about 100 mV
       of vctrl), a 3.125 ps cap (twice the time). The loop bench skipped
       the run on its recorded time until the start at the lock voltage
       (1.15) brought it to 0.5 us.
   * - The 400 ns recording runs at tt and ss had not settled (-70 and
       -76 ps at 400 ns), and ff's preset came from the model's band
       search, 31 mV below the transistor loop's.
     - They started 35 mV above the lock voltage; the model's table is
       not the transistor loop.
     - Presets from 1.0 us whole runs: 0.9261 V (tt, 5.18 ps), 0.9437 V
       (ss, from a run on to 1.5 us; 20.85 ps at 1.0 us) and 0.7572 V
       (ff, 4.06 ps).
   * - The tail fit rejected the ff whole run's tail, which was already
       flat.
     - A flat tail has no decay to fit.
     - A tail whose drift lies within its noise gives its mean.
   * - In the first clean-clone sign-off run the loop bench stopped at
       tt: the first fb edge came at 3.91 ns and left no window for the
       start kick.
     - The divider's state at t = 0 sets the first edge, and the bench
       wanted 4 ns before it.
     - The window shrinks to what lies after 1 ns, and fails only under
       1.5 ns (6.6 mV of kick at tt).
   * - The ten-cycle deck hung at ff in the transient operating point.
     - It lacked the bank switches' nodeset that the loop deck has.
     - The same nodeset; the ff run then counted 32 in every cycle.
   * - The settling run at ss failed on its own output: time does not
       increase.
     - wrdata's default precision printed time points a femtosecond apart
       alike.
     - The loop decks set numdgt to 12.
   * - Model agreement 11.9, 23.0 and 25.4% (tt, ss, ff) in the sign-off
       run, against 20.
     - The run starts in lock at zero phase error, which is not the loop's
       settled state; its static offset builds over the integral path's
       time, and the pre-step baseline read that transient as the step's.
     - A still run beside the stepped one; the response is their
       difference, as the model's is. 11.8, 22.0 and 26.9% (fitted
       parameters of the sign-off run, 20 ps steps).
   * - At ff the static offset after the step settled 12 ps away from the
       still run's, and a 10 ps cap moved it by 6 ps more.
     - The default truncation check steps over the pump's charge in the
       pulse edges.
     - trtol=1, with 100 ps steps between the edges: the stepped run
       returns to the still run's offset, 100 and 20 ps caps agree within
       0.3 ps, and the run takes 94,000 points for 3.2 us against 178,000.
   * - The transistor loop answered the step 20 to 30% faster than the
       model (ss).
     - The PFD ends the leading pulse later than the trailing one, by 6
       to 27% of the phase offset: the charge a second of offset is 1.23
       and 1.27 times Icp at tt (up and down leading), 1.23 and 1.23 at
       ss, 1.06 and 1.22 at ff (PFD and pump bench at 0 and +-30 ps).
     - The model carries both measured gains: agreement 3.3, 11.8 and
       2.9% (tt, ss, ff; settling runs by hand on the sign-off run's
       fitted blocks).

1.12 Drawn network and buffers
------------------------------

Runs named network are `signoff sim signoff/phases.toml network` with 10
mismatch samples at 3.15 and 3.25 GHz, extracted.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - What failed
     - Cause
     - Fix
   * - First DRC: lvtn.2, psdm.1 and npc.2 spacing between devices.
     - Each device drew its own implant, threshold and npc boxes, closer
       than their spacing.
     - One box a row (later a strip) for each, one npc box a gate strap.
   * - First DRC: capm.2b and Magic's capm.11.
     - Bottom plates 0.72 um apart (1.2 needed) and a stack's met3 pad
       1.03 um from a capacitor (1.34 needed).
     - Plates 1.2 um apart or more; stacks and tabs moved clear.
   * - First DRC: li.3, met1.2 and met2.2 notches; first LVS: sources of
       the fingers open.
     - The source extensions stopped 0.04 um short of the contact
       columns, and 0.36 um via pads stood 0.03 um proud of 0.3 um wires.
     - Extensions overlap the columns; a bus wire is as wide as its pads.
   * - LVS: the network's outputs merged with vdd.
     - The stage-3 node's met1 ran 0.1 um into the vdd rail.
     - The network starts 1.6 um above the buffers.
   * - Nominal I/Q error -0.28 to 0.34 deg at tt, none in the schematic.
     - The end tracks of each node bus had one signal neighbour and the
       ring's wrap none: nodes 1 and 4 carried 2 fF more to vss and 4.4
       fF less to their ring neighbours.
     - A vss shield between and beside every track, so each node sees the
       same load: -0.08 to 0.15 deg.
   * - The extracted chain at ss: -9.8 to 7.3 deg (sigma 4.3), duty 44.4
       to 51.2% (network, first floorplan, standard nfets).
     - Tracks of 25 to 37 um from the transistor row to the resistors'
       far heads and the capacitors put 8 to 11 fF on each buffer node,
       2.6 fF of it across the inverters; each stage's pole sits near
       3.2 GHz at ss, where a gm mismatch turns into phase.
     - Attempts, each on the same 10 samples: low-threshold nfets (-4.3
       to 3.4 deg); tiles of capacitor over its folded resistor over its
       inverter, tracks under 8 um (-4.6 to 3.9: the plates' own 3 to 4
       fF to substrate stayed); nfets of stages 2 and 3 at 0.15 um (-2.3
       to 2.3, duty up to 52.8% at ff); a fourth coupled stage (sigma
       1.6 to 1.9 with the wiring, more delay to spread).
   * - The stage-3 to output-inverter link was the rest of the spread and
       all of the duty error.
     - A DC link: stage 3 biases mid3 at its own trip point, the output
       inverter slices at another, and the offset between them turns the
       amplitude's spread into edge timing.
     - The output inverter coupled and self-biased as the gain stages
       (C4, RF4): -1.67 to 1.05 deg at ss; nfet 8 um against pfet 16 um
       centres the duty (49.2 to 50.9% at the three corners).
   * - Nominal error at tt -0.43 to 0.64 deg once the buffers were 16.2
       um apart.
     - A buffer's drain route on met4 ran 1.8 um from its neighbour's
       top plate (0.16 fF between same nodes of buffers 90 deg apart),
       and the end buffers have one neighbour.
     - Shields on met4 between and beside the buffers, buffers 17.2 um
       apart: -0.18 to 0.23 deg.
   * - A 0.08 fF a column gradient on the network's nodes.
     - Each capacitor's top plate dropped from its own track, so the
       drops differed in length by up to 3 um.
     - Every drop starts at the top of its bus.
   * - The cell was 10415 um2 at an 18 um pitch (stretch 10000).
     - The network's column held a resistor and a capacitor with 1.5 um
       gaps.
     - Capacitors 0.7 um closer to their resistors and a 17.2 um pitch:
       9999 um2.
   * - The planted layout fault's build failed instead of being caught.
     - make layout ran signoff extract, which stops on an LVS mismatch.
     - make layout writes the GDS only; make extracted extracts it.

1.13 Logic flow
---------------

Runs named flow are `make flow` (the stock flow under `$FLOW_HOME` on
sky130hd, slow ss 100 C 1.60 V and fast ff -40 C 1.95 V), each slack read
with one corner's Liberty alone.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - What failed
     - Cause
     - Fix
   * - First routed run: setup -6.63 ns at slow from the falling tap
       counter into the band register, -2.44 ns from the acknowledge
       synchroniser into the same register, and -0.04 ns within the tap
       counter.
     - The sum of the two counts was combinational and fed the
       sequencer's error, magnitude and comparison in the same reference
       cycle, 10.6 ns at slow with the 5% derate. Every crossing was
       bounded by one tap period, the count's path into the reference
       domain too.
     - The sum is registered in the reference domain (ready by the fifth
       cycle after the window closes, read on the sixth), and each
       crossing is bounded by the capturing clock's period: setup 0.2457
       ns (slow), hold 0.1558 ns (fast), the tap counter 0.25 ns.
   * - check_setup found two unconstrained endpoints, the first flops
       of high and outside.
     - A max_delay from a port with no input delay starts no path.
     - The asynchronous inputs get an input delay of 0 against the
       reference under their bound.

1.14 Rows out of reach and stretch rows
---------------------------------------

The rows below stay open at the release, or are stretch rows that missed.
Each gives its attempts and its best figure. The whole loop's time and the CI
budget, once here, were met by this revision (1.15).

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - What failed
     - Cause
     - Attempts and best figure
   * - The locking band's local gain at two crossings of the corners
       (make crossings, schematic): 153.3 to 167.2 MHz/V at ff, 105 C and
       1.71 V, and 155.9 to 190.7 at ss with res and cap low, against
       161.5 to 218.5.
     - Hot, each slice's bell moves about 0.25 V down; with the MIM low the
       series capacitors weaken every slice, so the low and middle
       slices' share at 0.54 and 0.9 V falls below the window.
     - Attempts 1 and 2 are the oscillator's own (1.1): the top bias at
       1.45 V (within 20 to 25% of 190 MHz/V at best), then biases of
       0.70, 1.20 and 1.65 V with slices of 13, 8 and 24 um2, the design
       kept, which misses at the two crossings only. Attempt 3: slices of
       14, 8.5 and 22.5 um2, the top slice's series MIM 21.1 um a side,
       biases 0.54, 1.045 and 1.63 V: every sign-off corner and three
       crossings pass (ff, 105 C: 170.5 to 192.9; ss, res and cap low:
       162.7 to 217.7), but ss at -40 C reaches 221.7 MHz/V at 1.26 V,
       and the locking bands and trims move, so the loop's presets would
       need new whole runs; not kept (oscillator bench runs by hand,
       schematic).
   * - I/Q phase error, stretch (within 1 deg): -1.51 to 1.46 (tt), -1.37
       to 2.29 (ss), -1.31 to 0.98 deg (ff), quadrature bench with the
       driver fed by the bias block, extracted (CI run of cd23b38).
     - Threshold mismatch in the buffers: sigma 0.78 of 0.85 deg at ss
       (schematic); without mismatch the error is within 0.2 to 0.5 deg.
       Sigma falls as one over the root of the buffers' power, so about
       five times their power would be needed.
     - Attempt 1: an RC quadrature section (1.97 kOhm res_high_po, 25.2
       fF MIM, notch at 3.2 GHz) between each buffer's third and output
       stages, +0.44 mW: -0.85 to 0.81 (tt), -1.14 to 0.87 (ss, one
       sample of ten), -0.73 to 0.63 deg (ff), schematic. Not kept: it is
       not drawn, and it would cost the area row about 1000 to 2000 um2.
   * - Edge shift under 10 mV of supply ripple at 10 MHz, stretch (at
       most 2 ps): 2.82 (tt), 3.28 (ss), 1.97 ps (ff), ripple bench with
       each driver fed by a bias block on its own rail, extracted.
     - The buffers' self-bias points follow the rail, 2.4 to 5.0 mV
       peak, and each stage's delay follows them. Ripple on the driver
       alone gives 0.09 ps, on the cell alone 2.69 ps (tt).
     - No attempt yet. A regulated or filtered supply for the buffers is
       the remedy.

1.15 Whole loop in the sign-off and the fourth review's repairs
---------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - What failed
     - Cause
     - Fix
   * - The whole transistor loop did not fit the sign-off (1.14 before
       this revision): 1.0 us from 20 mV above the lock voltage took 40 to
       59 minutes a corner.
     - The start 20 mV off lock added a frequency error that needed 0.8 to
       1.0 us to settle, while the 6.25 ps step cap sets every step.
     - The loop starts at the recorded lock voltage, both filter nodes
       there, with the reference 100 ps early, and runs 0.5 us (80,600
       steps, 15 to 16 minutes with three corners and other runs beside
       them). The 20 mV pull-in stays as make lock.
   * - ff's first recording run, from a lock voltage of 1.0900 V estimated
       on band 6 by two 15 ns runs 0.05 V apart, ended still moving at
       1.0680 V; the second, from 1.0680 V, ended at 1.0738 V, 5.8 mV off
       its start and so stale.
     - The estimate is a straight line through the band's curve, and at ff
       the oscillator's start-up lifts vctrl by about 17 mV, which drains
       into C1 over the run.
     - The preset is the second run's last 100 ns, 1.0738 V; on the final
       revision the run ends 1.61 mV from it.
   * - The whole loop's reference spur read 3 to 7 dB above the model's
       (-66.1 against -73.2 dBc at tt).
     - The loop is still settling at 0.5 us: its pump delivers -0.90 fC a
       cycle over the last 100 ns, and the 100 MHz ripple grows with that
       net charge (513 uV against the model's 249 uV at tt). What the
       model leaves out, the tank's second harmonic on vctrl (18 mV peak
       at 6.4 GHz, locked to the reference), moves the balance point by
       1.6 ps and the spur by -0.4 dB; the oscillator draws 2.2 nA from
       vctrl (runs by hand at tt, schematic with the drawn cell
       extracted).
     - The loop bench prints its net charge a cycle beside its spur, from
       the zero node rebuilt through R into C1. The model's spur run is
       unchanged, since at zero net charge the two agree within 0.5 dB.
   * - The logic kept the lowest trim code above the set point, while the
       oscillator and model benches and the loop's presets keep the
       highest code at or below it. Moving the oscillator bench to the
       logic's rule put ff at trim 5, where the locking band's gain fell
       to 158.76 MHz/V.
     - Two statements of one rule.
     - The logic follows the benches' rule, starting at 8 and working
       upward.
   * - At ff, 1.89 V and -40 C with res and cap high the varactor biases
       never settled after enable.
     - While the filters were shorted the lower capacitors charged only
       through the 10 uA ladder, the regulator railed, and its overshoot
       drained only through the ladder.
     - Four ladder copies in parallel and wider low-threshold start
       switches; every crossing settles by 852 ns.
   * - The filter timer ran out 4.66 us after enable at one crossing.
     - It was charged from the constant-gm current.
     - It charges from a copy of the pump reference; its length still
       spreads 1.9 to 1 with the resistor and capacitor corners, inside
       the window from the biases' settling to the trim.
   * - Doubling the bandgap core amplifier's tail moved vmid by +3 to +10
       mV; shortening the ladder's resistors for 40 uA moved vvar2 by up
       to 13 mV; a standard-threshold switch on vvar1 carried only 3 uA at
       ss and -40 C.
     - The amplifier's offset is multiplied by the bandgap's gain; the
       ladder's contact heads do not scale with its length; vvar1's switch
       has too little gate drive at 1.71 V.
     - Reverted; parallel ladder copies in place of shorter resistors; the
       vvar1 switch stays low-threshold, and only the top switch is
       standard.
   * - The ripple bench and make drift still fed the driver an ideal 50
       uA after the quadrature bench took the bias block's current.
     - Both benches were written before the driver's reference moved.
     - The ripple bench feeds each copy's driver from a bias block on
       its own rail (2.82, 3.28 and 1.97 ps against 2.78, 3.27 and 1.85).
       make drift, outside the sign-off, keeps the ideal feed; its figure
       is the lock voltage, which the driver's current barely moves.
   * - The short bench's first bandwidth read 2.66 MHz at tt, over 2.6.
     - It left out the tuning pair: the varactor gates follow vctrl by 3 to
       16% at 2 MHz.
     - The tuning pair from the node's AC analysis, weighted by the
       slices' shares: 2.40 MHz at tt.
   * - The vctrl node capacitance with the oscillator running was expected
       about 0.17 pF above the AC figure.
     - The filter's 0.69 pF design figure is from an earlier revision; in
       transient with the oscillator running at 0.54, 0.9 and 1.26 V the
       node reads within 4% of the AC analysis (0.41 to 0.61 pF).
     - The model takes the transient figure; bandwidth and margin moved by
       at most 0.3 deg and 0.02 MHz.
   * - The CI budget, half the sign-off run's CPU minutes plus its longest
       bench, was about 120 minutes against 100 (1.14 before this
       revision).
     - The model bench's 7 to 11 CPU minutes a corner, rerun at three
       corners by the planted pump fault, and the ten-cycle runs beside
       the settling runs.
     - The pump fault reruns a short bench of its own (gain, 1.3 to 1.7
       CPU minutes a corner); the model bench's PFD overlap runs last two
       cycles, not three; the whole loop replaces the ten cycles. Clean
       clone of cd23b38: 97.6 CPU minutes, the loop bench 10.8 minutes at
       tt, so 59.6 minutes.

1.16 Fractional mode on the model and the logic
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - What failed
     - Cause
     - Fix
   * - The modulator's accumulators in 12-bit and then 4-bit slices missed
       the feedback's 3.125 ns at the slow corner (-1.3 ns with 4-bit
       slices, pre-layout timing runs by hand).
     - A slice's carry chain and its flop overhead exceed the period at
       ss, 100 C and 1.60 V.
     - The modulator is pipelined bit by bit, each bit of every sum added
       a cycle after the bit below it (latency 42 feedback cycles).
   * - The flow on the first fractional logic ended at -4.5 ns of setup
       slack at the slow corner.
     - Search targets taken from the word put three 12-bit adders into one
       reference cycle, and the spread's 41-bit constant multiplies took
       over 10 ns.
     - The spread's step and the targets are worked out one bit a
       reference cycle after reset and each start (``channel_setup``);
       the neighbour band is compared against bounds set during its
       settling, and the check limit and COUNT's saturation are read off
       the error's top bits.
   * - The next flow run ended at -1.07 ns, the modulus output at
       -0.33 ns.
     - The flow mapped adders onto the kit's full-adder cells, which
       ripple at 0.76 ns a bit at ss, and bit 5 of the modulus was a set
       flop.
     - Full-adder mapping is off (``ADDER_MAP_FILE`` empty), and the
       modulus is held less 32 so every output flop resets to zero:
       0.119 ns of setup slack at slow.
   * - The KLayout deck flagged 36 m3.2 markers on the routed logic.
     - Each routed wire into a met3 pin on the right edge stopped 0.07 um
       short of it.
     - No pins on the right edge.
   * - The slip check did not see one dropped feedback pulse in fractional
       mode (logic bench, pulse_caught at 45 and 55% duty).
     - It toggled on every second feedback edge with the doubler and
       sampled once a reference period, so one dropped pulse moved the
       toggle by half a period between the same two samples.
     - It toggles on every feedback edge and, with the doubler, samples on
       both edges of the delayed reference, so every two successive
       samples must differ: caught two cycles after one dropped pulse.
   * - The logic bench's fractional loop tripped the window check at 3.15
       and 3.25 GHz (lock at 0.26 and 1.255 V).
     - The plant runs a comparison period ahead, so with two feedback
       edges in one period it needed a modulus the logic had not made
       yet, and the value then held (32 or INT) kicked the acquiring loop
       by whole cycles.
     - Such a load takes the mirror's value at the logic's place in its
       stream, and the logic's own value is checked against it when it
       comes (check modulus_followed in every fractional loop case).
   * - Fractional jitter at ss was 1.62 to 1.70 ps with the planned 9 uA
       offset and a 40 MHz third pole (model bench at ss, the RTL's
       sequence).
     - The pump conducts through the offset's lead and the offset current
       adds noise of its own, which raises the device noise from integer
       mode's 0.70 ps to 1.40 ps, and a 40 MHz pole passes 0.84 to
       0.91 ps of quantization noise.
     - Attempts: a 20 MHz pole with the offset tracking the pump (7.3 uA
       at ss), 1.47 to 1.55 ps; 20 MHz with 5 uA, 1.26 to 1.30 ps at tt
       but 55.7 deg of margin at ff. Kept: a 25 MHz pole (R3 21.2 kOhm,
       C3 0.3 pF) and 5 uA at a 100 uA pump, copied from the pump's
       reference: 1.27 to 1.39 ps at the three corners, margin at least
       56.8 deg. The 1.2 ps stretch row is missed.

1.17 Feedback divider chain and the slip check's timing
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - What failed
     - Cause
     - Fix
   * - The prescaler's output edge after a three-cycle came 45 ps early at
       tt (benches/prescaler.py).
     - The 2/3 duty moved the operating point of divide2's self-biased
       converter (51 kOhm).
     - The self-bias resistor raised to 0.2 MOhm. A residual pattern
       delay of 18 to 49 ps peak to peak remains (open).
   * - A DC-coupled resistive-divider converter never toggled at ss, cold
       and at ff, hot at 1.71 V; a replica-biased one stuck at ss, cold.
     - The trip point did not track the CML level; at ss, cold the
       inverter is starved (Vtn + \|Vtp\| near vdd).
     - Both abandoned for the AC-coupled self-biased converter.
   * - An xhigh_po bias resistor of 1 MOhm stopped ngspice at ff.
     - Its voltage-dependent body term overflowed during gmin stepping.
     - res_high_po in its place.
   * - With the control flop clocked by out, ss at 95 mV gave 8 swallows
       where 4 were commanded; clocked from the first converter inverter
       it failed at ss, cold.
     - The control reached the first master 0.43 to 0.51 ns after the
       cycle began, while the master was already reading it.
     - A sampling clock of its own, AC-coupled from the second master's
       falling edge, 1.5 input cycles into each out cycle.
   * - The sampling converter missed clock pulses, and the output chain
       missed an edge, at ss, cold with 95 mV.
     - Standard-threshold devices starve there.
     - Low-threshold nfets and pfets (pfets at l = 0.35 um, where the
       lvt pfet has a model bin) in both converters and the squaring
       stages.
   * - 19 fF latch loads in place of 35 fF divided at the input rate at ss
       with res and cap low and 95 mV; a halved output converter missed
       at ss and ss, cold with 95 mV.
     - Too little latch memory, and too weak an output stage, at a weak
       drive.
     - Both reverted. The prescaler draws 2.70 mA at ff, hot and 2.56 mA
       at ss with res and cap low, over its 2.5 mA budget (open).
   * - The mmd's odd moduli landed their added cycle in the next feedback
       cycle at tt, full drive (16 of the divider bench's cycles).
     - Bit 0 was retimed for the prescaler on the out edge after the
       load: out edge, cell 1, cell 2's mod flop, the load flop and the
       retime flop had to fit one out cycle (0.625 ns) and missed once
       wire estimates were added.
     - p0 taken straight from bit 0's load flop; the prescaler reads it
       0.47 ns after the out edge that raises mod_in, 0.66 ns after it
       settles at tt and 0.53 ns at ss.
   * - The slip check's input to the reference domain settled 0.40 ns
       (55% duty) and 1.40 ns (45%) before the reading edge with a
       4.1 ns delay line (logic bench, check crossing_settled on the old
       logic).
     - The samples were compared in the reference's domain right after
       the delayed falling edge; the routed compare needs 1.65 ns plus
       setup at slow.
     - Compared in the delayed domain, one flop across: 5.90 ns before
       the edge, 4.865 ns of flow slack.
   * - The whole loop's 20 ns pilot at ff on the prescaler and mmd ran at
       80.9 steps a second against 213 on divide2 and divide16 (run by
       hand, schematic, the drawn cell extracted).
     - Not yet known; the CML cell's four latches at 3.2 GHz and the
       mmd's 200 devices add stiff nodes.
     - Open: the loop stays on divide2 and divide16 until it fits its
       15-minute line.
