======================
Artoq design failures
======================

1. Record
=========

Each failure met while designing is kept below with its cause and its fix.
Every run named is a schematic simulation.

1.1 Oscillator
--------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - What failed
     - Cause
     - Fix
   * - A pfet_01v8 tail mirror left the tail no headroom.
     - |Vt| is about 1.1 V at l of 0.5 um and more in these models.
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

1.4 Whole loop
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
