=================
Artoq datasheet
=================

1. Description
==============

Artoq is a 3.2 GHz four-phase clock PLL on SKY130 at 1.8 V for the
transmitter of a 12.8 Gb/s serial link. It delivers I, Q, Ib and Qb to the
quarter-rate final multiplexer from a 100 MHz reference, with N = 32.

One LC oscillator with an all-PMOS cross-coupled pair, three series-capacitor
varactor slices and a 3-bit MIM bank drives two source followers. These feed
a passive three-stage RC polyphase network, whose outputs four AC-coupled
self-biased buffers square into 20 fF each. The followers also feed the
feedback divider, which in the loop is still a CML divide-by-2 and a
divide-by-16. Its replacement, a CML 2/3 prescaler at 3.2 GHz
(``prescaler``) and a multi-modulus divider of four 2/3 cells with range
extension (``mmd``, moduli 8 to 63, 32 in integer mode) that gives fb and
the 200 MHz tap, is judged on the divider bench alone (section 2.4). A
tri-state PFD, a cascoded charge pump and a second-order passive filter
close the loop. The bias block holds vmid and the three varactor biases from
a pnp bandgap, independent of the supply, feeds the oscillator's tail from a
PTAT branch so that the tank's amplitude holds over temperature, feeds the
driver from the pump's reference (0.4 vdd over res_high_po), and serves the
other blocks from a constant-gm core. The varactor biases and the tail
reference's gates sit behind 22 to 27 kHz low-passes that keep the
bandgap's noise off the tank; a timer started by en shorts them for the
first 0.64 to 1.22 us, after every bias has settled and before the trim. A
peak detector serves the calibration logic, which trims the tail, searches
the band and reports lock. The polyphase network and its four buffers are
drawn as one cell, ``phases``, and every sign-off bench simulates it
extracted.

The same loop also runs fractional-N (section 6). The PFD then compares at
200 MHz behind a reference doubler, the prescaler and mmd step by one
oscillator cycle, the pump runs at half its current with an offset, a third
filter pole is switched in, and a MASH 1-1-1 modulator in the logic sets the
modulus each feedback cycle and places the output anywhere from 3.15 to
3.25 GHz in 11.9 Hz steps, with an optional 0.5% down-spread at 31.5 kHz.
Fractional mode is built in the logic and on the model. Its other analog
parts (the doubler, the pump's half-current bit and offset, the third pole
and the window comparators) are not built in transistors yet, and the model
carries them with planned values (section 6.2).

The quadrature technique is that of "A 3.2-GHz Quadrature Signal Generator
Based on a Single-Stage LC VCO in 0.25-um CMOS Process" (Lin, Wang, Chiu, Lu
and Chuang), carried to SKY130 as ``doc/adaptation.rst`` describes.

The blocks are connected as in the following diagram.

::

     ref 100 MHz --> pfd --up/dn--> chargepump --+--> loopfilter
                     ^   \                       |
                  fb |    outside              vctrl
           +---------+                           v
          mmd <-- prescaler <--+-- driver <-- vco (pair, 3 varactor slices, bank) <--> coil x2
         ^ | \_mod_in, p0_^    |                 |
         | +--> tap            v                 v
         |           +---------------------+   peakdetector --> high
     modulus[5:0]    | phases (drawn cell) |
     (calibration)   |  polyphase          |
                     |  4 x buffer         | --> I, Q, Ib, Qb (20 fF each)
                     +---------------------+

Each block is one hand-written SPICE subcircuit in ``spice/``, with the
reason for each size beside the device. ``spice/pll.spice`` wires them
together and is included by the decks; ``spice/phases.spice`` is the drawn
cell's schematic, the network and four buffers, and ``layout/phases.py``
draws it (section 8).

The figures of this datasheet but those of section 2.4 were made with the
feedback divider that the prescaler and mmd will replace, a CML divide-by-2
(``divide2``) and a divide-by-16 with a TSPC first stage (``divide16``),
N = 32, which ``spice/pll.spice`` still wires.

2. Pins
=======

2.1 Pins of the IP
------------------

The IP is the analog top ``pll`` (``spice/pll.spice``) with the calibration
logic ``calibration`` (``rtl/calibration.sv``). Its pins are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 24 10 8 58

   * - Pin
     - Direction
     - Width
     - Function
   * - vdd
     - supply
     - 1
     - 1.8 V +-5%, every block
   * - vss
     - ground
     - 1
     - ground of every block and the substrate
   * - ref
     - in
     - 1
     - 100 MHz reference, to the PFD and to the logic's ``reference``
   * - out_i, out_q, out_ib, out_qb
     - out
     - 1 each
     - 3.2 GHz, each lagging the one before by 90 deg, each for 20 fF
   * - reset_n
     - in
     - 1
     - logic reset, asynchronous, active low, released in each clock domain
       through its own synchroniser
   * - addr, wdata, write
     - in
     - 4, 8, 1
     - register bus, reference domain
   * - rdata
     - out
     - 8
     - register read data, one reference cycle after addr
   * - locked, search_fail, lock_fail, lock_lost
     - out
     - 1 each
     - calibration flags, also in STATUS

2.2 Analog top and logic
------------------------

The analog top and the logic meet at the ports listed in the following
table. Codes are binary with bit 0 on the pin ending in 0.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - ``pll`` port
     - ``calibration`` port
     - Function
   * - fb
     - feedback
     - divided output, from the mmd, 100 MHz in integer mode
   * - tap
     - tap
     - 200 MHz tap of the mmd, both edges counted
   * - high
     - high
     - peak detector, tank amplitude above the set point
   * - outside
     - outside
     - PFD phase window exceeded
   * - band0 to band2
     - band
     - bank code, frequency falls as the code rises
   * - trim0 to trim3
     - trim
     - oscillator tail trim code
   * - icp0, icp1
     - pump
     - pump current code
   * - amp0, amp1
     - amplitude
     - peak detector set point code
   * - hold
     - hold
     - vctrl held at vmid, pump idle
   * - en
     - bias_enable
     - bias and peak detector on
   * - oscillator_enable
     - oscillator_enable
     - oscillator's tail on
   * - vctrl
     -
     - control voltage, brought out for the benches

2.3 Ports of the logic
----------------------

The ports of ``calibration`` are listed in the following table. The analog
parts of fractional mode other than the divider are not built in
transistors yet, so the analog top has no pins for reference_delayed,
window_high, window_low, fractional and doubler, and the model stands in for
those parts.

.. list-table::
   :header-rows: 1
   :widths: 20 9 8 7 56

   * - Port
     - Direction
     - Width
     - Reset
     - Function
   * - reference
     - in
     - 1
     -
     - 100 MHz reference clock
   * - reset_n
     - in
     - 1
     -
     - asynchronous reset, active low, released in each domain through its
       own synchroniser
   * - tap
     - in
     - 1
     -
     - 200 MHz tap of the mmd, both edges counted
   * - feedback
     - in
     - 1
     -
     - fb, 100 MHz in integer mode, 3.75 to 6.25 ns periods in fractional
       mode
   * - high
     - in
     - 1
     -
     - peak detector, amplitude above the set point
   * - outside
     - in
     - 1
     -
     - PFD phase window, sampled on the reference's falling edge; ignored in
       fractional mode
   * - reference_delayed
     - in
     - 1
     -
     - the doubler's delay line, the reference 1.85 to 4.1 ns late; the
       slip check samples and compares on it
   * - window_high, window_low
     - in
     - 1 each
     -
     - comparators, vctrl above vmid + 0.3 V and below vmid - 0.3 V, each
       through a two-flop synchroniser
   * - addr, wdata, write
     - in
     - 4, 8, 1
     -
     - register bus
   * - bias_enable
     - out
     - 1
     - 0
     - bias on
   * - oscillator_enable
     - out
     - 1
     - 0
     - oscillator on, from the start step (the analog top's
       oscillator_enable; en serves the bias and the peak detector)
   * - band
     - out
     - 3
     - 4
     - band in use
   * - trim
     - out
     - 4
     - 15
     - tail trim code in use
   * - amplitude
     - out
     - 2
     - 2
     - peak detector set point (0.35, 0.40, 0.45, 0.50 V)
   * - pump
     - out
     - 2
     - 1
     - pump current (0.75, 1.0, 1.25, 1.5 x 100 uA)
   * - hold
     - out
     - 1
     - 1
     - vctrl held at vmid, pump idle
   * - locked
     - out
     - 1
     - 0
     - 64 good cycles seen and no loss since
   * - search_fail
     - out
     - 1
     - 0
     - the chosen band is 50 MHz or more off; parked with hold on
   * - lock_fail
     - out
     - 1
     - 0
     - no lock within 8 us of release; parked with hold on
   * - lock_lost
     - out
     - 1
     - 0
     - lock lost, held until reset or a start
   * - rdata
     - out
     - 8
     - 0
     - register read data, one cycle after addr
   * - fractional
     - out
     - 1
     - 0
     - third pole in, pump current halved (the pump's code is {fractional,
       pump}), divider follows ``modulus``; from release onward when MODE
       bit 0 is set
   * - doubler
     - out
     - 1
     - 0
     - PFD compares at both reference edges; with ``fractional`` when MODE
       bit 1 is set
   * - modulus
     - out
     - 6
     - 32
     - divider modulus in oscillator cycles, feedback domain; the value
       after rising edge k sets the length of cycle k+1; 32 until the
       fractional configuration runs

2.4 Feedback divider
--------------------

The prescaler divides the followers' 3.2 GHz by 2, or by 3 once a divider
cycle when ``mod_in`` and ``p`` are both high; the mmd's four 2/3 cells
follow it, and range extension lets the chain divide by any modulus from 8
to 63 (32 in integer mode, 12 to 20 in fractional mode). Their ports are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 26 10 50

   * - Block
     - Port
     - Direction
     - Function
   * - prescaler
     - in_p, in_n
     - in
     - the followers' outputs at 3.2 GHz, AC-coupled inside
   * - prescaler
     - p, mod_in
     - in
     - the mmd's p0 and mod_in, CMOS, changed only just after a rising edge
       of ``out``
   * - prescaler
     - out
     - out
     - CMOS, about 1.6 GHz, the mmd's clock
   * - prescaler
     - ibias
     - in
     - bias current from the bias block
   * - mmd
     - clock
     - in
     - the prescaler's ``out``
   * - mmd
     - modulus0 to modulus5
     - in
     - the logic's ``modulus``, bit 0 on modulus0, taken once a divider
       cycle
   * - mmd
     - p0, mod_in
     - out
     - the prescaler's ``p`` and ``mod_in``
   * - mmd
     - fb
     - out
     - the oscillator divided by the modulus, 100 MHz at 32, retimed on the
       prescaler's ``out``; to the PFD and the logic's ``feedback``
   * - mmd
     - tap
     - out
     - the oscillator divided by 16, 200 MHz at modulus 32; to the logic's
       ``tap``
   * - prescaler, mmd
     - vdd, vss
     - supply
     - supply and ground

The mmd takes ``modulus[5:0]`` into its load flops on the rising edge of
its second cell's mod output, one prescaler output cycle (0.625 ns) before
the fb edge, and the prescaler reads bit 0 about 0.47 ns after the out edge
that raises ``mod_in``. A modulus written after fb edge k sets the cycle from
edge k+1 to edge k+2. The added input cycle of a prescaler swallow falls in
the out cycle after the one in which ``mod_in`` and ``p`` are both high.

The divider bench (``artoq/dividerbench.py``) drives the driver from the
tank's level at half and full drive, with the phases cell's input as a load,
and follows, at each drive, a modulus sequence that visits every modulus
from 8 to 32 and steps between 8 and 32, changing every cycle. Its figures
are listed in the following table (schematic, ``signoff sim signoff/pll.toml
divider`` at each corner on revision cc29c28).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Cycles counted wrong, both drives (limit 0)
     - 0
     - 0
     - 0
   * - Followers' drive, full and half (mV peak)
     - 193, 98
     - 183, 93
     - 193, 97
   * - Delay to fb at moduli 8, 16 and 32 (ps)
     - 290.5, 289.9, 290.2
     - 417.0, 416.4, 417.3
     - 188.5, 188.0, 188.4
   * - Prescaler's share of the delay (ps)
     - 103.7
     - 175.3
     - 40.3
   * - Prescaler, mmd current (mA)
     - 2.171, 0.165
     - 1.982, 0.161
     - 2.518, 0.170
   * - Bench CPU, both drives (minutes)
     - 2.3
     - 1.9
     - 2.6

The prescaler's own bench (``benches/prescaler.py``, schematic, run on
revision 4082f0d) divides as commanded at every corner and at ss cold, ff
hot at 1.71 V and both unlike res and cap corners, at 95, 190 and 340 mV and
2.8, 3.2 and 3.6 GHz. Its current exceeds the 2.5 mA budget at ff hot
(2.70 mA) and ss with res and cap low (2.56 mA), and its output edge moves by
18 to 49 ps peak to peak with the recent moduli.

3. Electrical characteristics
=============================

The tables before section 3.1 are written by ``artoq/datasheet.py``
(``make datasheet``) from the values of the last sign-off run and the locked
limits. A stretch row is printed and gates nothing.

.. include:: characteristics.rst

3.1 Whole loop
--------------

The lock rows come from the whole transistor loop, schematic blocks with the
drawn cell extracted, which the sign-off runs at every corner. The loop
bench starts it at the corner's preset band, trim and lock voltage, both
filter nodes there, with the reference 100 ps early, and runs 0.5 us
(80,600 steps of at most 6.25 ps). A 20 ns pilot first predicts the run's
minutes, which the bench prints beside the minutes measured, but never
skips the run. The presets are the oscillator bench's calibration at each
corner and, for vctrl, the last 100 ns of a 0.5 us run of this work from
the earlier preset (ff from a second run, its first estimate having been
22 mV off).

From the whole run the bench prints the figures in the following table,
from the clean-clone CI run of c567177, with the rest of the sign-off
beside each corner. The lock error is the largest phase error over the last
20 reference cycles; the correction is the mean frequency over the first
ten feedback cycles less 3.2 GHz, signed so that a correction toward the
initial error is positive (the feedback starts 99.7 ps late, so the
oscillator must speed up); the power is the supply's over the last 20
cycles; vctrl is the mean over the last 100 ns, which must lie within 5 mV
of the preset, or the preset is stale and the bench fails. It ended 0.18,
1.04 and 1.61 mV from the presets.

.. list-table::
   :header-rows: 1
   :widths: 10 16 12 12 12 12 13 13

   * - Corner
     - Preset band, trim, vctrl (V)
     - Lock error (ps)
     - Correction (kHz)
     - Power (mW)
     - vctrl (V)
     - Minutes on one core
     - Pilot's prediction (minutes)
   * - tt
     - 3, 7, 0.9271
     - 10.99
     - 2526
     - 29.51
     - 0.9269
     - 13.0
     - 16.1
   * - ss
     - 1, 12, 0.9459
     - 13.67
     - 2731
     - 23.98
     - 0.9469
     - 12.0
     - 14.8
   * - ff
     - 6, 4, 1.0738
     - 21.40
     - 2561
     - 38.03
     - 1.0722
     - 13.4
     - 21.2

Every feedback cycle held 32 oscillator cycles, counted on the saved tank,
at each corner. The power row is judged at tt alone. The lock error is the
tail of the loop's overshoot: from the 100 ps start the error swings to
-11, -14 and -21 ps near 300 ns and closes again at 0.3 to 0.6 ps a cycle,
which at ff leaves 3.6 ps of margin.

The whole loop also prints its own reference spur, from the 100 MHz
component of vctrl over its last 100 ns and the fitted band's gain at the
lock voltage, beside the net charge its pump delivers each cycle (from the
filter's zero node rebuilt through R into C1). Both are listed in the
following table against the model bench's spur.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Whole loop's spur (dBc)
     - Model bench's spur (dBc)
     - Net charge a cycle (fC)
   * - tt
     - -65.3
     - -73.2
     - -1.16
   * - ss
     - -70.0
     - -74.7
     - -0.63
   * - ff
     - -61.2
     - -69.5
     - -1.96

The gap is not a part the model leaves out. At 0.5 us the loop is still
settling, and the 100 MHz ripple grows with its net charge. In runs by hand
at tt (schematic, the drawn cell extracted) the model's PFD deck at the same
net charges gave the loop's ripple, and at zero net charge the one effect
the model leaves out, the tank's second harmonic on vctrl (18 mV peak,
locked to the reference), moved the spur by -0.4 dB; the oscillator draws
2.2 nA from vctrl.

The 20 mV pull-in, ``make lock CORNER=C``, runs the whole loop for 1.0 us
from 20 mV above the preset with the reference 100 ps early and records its
figures in ``runs/lock_C.txt``; the tt run draws
``plots/lock_transient.png`` (section 9). Its figures on revision 77916e6,
whose circuits 4e87b2b keeps, are listed in the following table; the three
corners ran side by side with other runs beside them.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Final error (ps)
     - Power (mW)
     - Minutes on one core
   * - tt
     - 5.39
     - 29.51
     - 21.9
   * - ss
     - 22.05, still closing from the start's overshoot
     - 23.98
     - 20.8
   * - ff
     - 1.59
     - 38.03
     - 22.7

``make cycles CORNER=C`` runs ten transistor cycles from lock with the
feedback 50 ps late, which the sign-off no longer runs.

3.2 Quadrature and supply ripple
--------------------------------

The quadrature bench drives the extracted cell from the driver on its tank,
the driver fed by the bias block as in the loop, with 10 mismatch samples
at 3.15 and 3.25 GHz; the network bench judges the extracted cell alone
(section 8.2). Their figures in the clean-clone CI run of revision
c567177 are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Run
   * - I/Q phase error, extracted
     - within 3 deg
     - -1.51 to 1.46
     - -1.37 to 2.29
     - -1.31 to 0.98
     - quadrature
   * - Duty cycle, extracted
     - 47 to 53%
     - 50.3 to 50.8
     - 49.0 to 49.8
     - 50.9 to 51.3
     - quadrature
   * - I/Q phase error of the cell alone, extracted
     - within 3 deg
     - -1.05 to 1.53
     - -1.78 to 1.46
     - -0.80 to 1.53
     - network
   * - Area, stretch
     - at most 10000 um2
     - 9999
     -
     -
     - network

The I/Q stretch row (within 1 deg) is missed at every corner. Threshold
mismatch in the buffers sets most of the error. One attempt, an RC
quadrature section between each buffer's third and output stages, brought
the schematic to -0.85 to 0.81 (tt), -1.14 to 0.87 (ss) and -0.73 to
0.63 deg (ff) on the earlier ideal 50 uA feed; it is not drawn and not kept
(Artoq design failures, section 1.14).

The ripple bench puts two copies of the driver and the cell on one tank and
ripples one copy's supply through 0.5 ohm, 2 nH and 100 pF of decoupling.
Its edge shift misses its 2 ps stretch at tt and ss. The buffers'
self-bias points follow the rail by 2.4 to 5.0 mV peak, since each settles
in a few nanoseconds against the ripple's 100 ns, and each stage's delay
follows them: ripple on the driver alone gives 0.09 ps and on the cell alone
2.69 ps at tt, most of it in the last two stages, which swing nearly rail to
rail (runs by hand on the ripple bench's deck, before the bias repairs).
Each copy's driver takes its current from a bias block on its own rail, so
the rippled copy's current follows the ripple as the chip's would; the
ideal 50 uA fed before gave 2.78, 3.27 and 1.85 ps.

3.3 Loop model
--------------

The model rows come from the loop model fitted to the blocks at each corner.
Its jitter estimate comes from the oscillator's impulse sensitivity (20
charge kicks in one transient) and ``.noise`` of the oscillator, pump,
filter and bias through the loop's transfer functions. The pump's share is
the largest, 0.41 to 0.61 ps, then the oscillator's, 0.25 to 0.27 ps, the
filter's, 0.11 to 0.17 ps, and the bias's, 0.11 to 0.16 ps. Each typical
model run draws ``phase_noise.png`` with its data beside it, stamped with
the revision and the jitter figure; ``plots/phase_noise.png`` is the one of
the CI run of c567177 (section 9).

The model carries the PFD and pump's charge a second of offset over the
pump's current, measured on each side 30 ps late and early: 1.20 and 1.24
at tt, 1.18 and 1.19 at ss, 1.11 and 1.13 at ff (up and down leading),
because the PFD ends the leading pulse later than the trailing one. The
vctrl node's capacitance comes from a transient charge step with the
oscillator running at 0.54, 0.9 and 1.26 V: 0.60, 0.50 and 0.41 pF at tt,
within 4% of an AC analysis, so C2 in all is 0.75, 0.65 and 0.56 pF; the
model bench prints C2 and the tuning pair at each voltage beside its
bandwidth and margin. The model bench's band search at ss picks trim 13,
where the oscillator bench picks 12, and at ff band 5, where it picks 6:
both sit at a boundary.

The settling run, the fitted behavioural oscillator and dividers with the
transistor PFD, pump, filter and bias, steps the reference by 50 ps beside
a still copy of itself, and the response is their difference, as the
model's is (``plots/settling.png``, from the CI run of cd23b38). A
non-finite cycle in either response is an error.

``make behavioural`` closes the transistor PFD, pump, filter and bias on the
behavioural oscillator and dividers. The first loop's -14 ps static offset
there came from the behavioural feedback edge, which rose in 88 ps against
the transistor divider's 39 ps: the PFD's flip-flop delays a slower clock
edge by about 0.25 ps for each ps of rise. With a 43 ps edge the offset is
-1.7 ps (behavioural oscillator at 190 MHz/V, schematic blocks, tt), and
the settling run copies the feedback rise time measured on the transistor
pilot.

3.4 Sweeps outside the sign-off
-------------------------------

Two sweeps are recorded outside the sign-off, both before revision
c567177's bias repairs, which kept the bias block's levels, and not rerun:
``make drift`` (figures first written in 1c4bb54) and ``make pump``
(``runs/pump_mismatch.txt``, 1074147). Their figures are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Run
   * - Lock voltage drift of a fixed band, -40 to 105 C
     - within 0.12 V
     - -44 to +40 mV
     - -23 to +1 mV
     - -111 to +93 mV
     - drift
   * - Pump mismatch, 0.5 to 1.3 V, also at 1.71 V
     - under 2%
     - 0.03 to 0.44
     - -0.06 to 0.45
     - 0.08 to 0.55
     - pump

The drift figure is the largest move of the lock voltage at 0.54, 0.9 and
1.26 V, with band and trim searched at one temperature end and held at the
other; ss covers 1.71 and 1.89 V, ff both supplies too.

3.5 Run times
-------------

CI runs ``.ci/run``, which installs the packages, checks the tools, calls
``make check`` and prints the CPU time of everything it ran. Its clean-clone
runs (an empty HOME, beside the shared lock) are listed in the following
table. Half the CPU sum plus the longest bench is kept within the 100
minutes that let a 2-core machine finish within CI's 120.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 22 14 22

   * - Revision
     - Minutes
     - CPU minutes
     - Longest bench (minutes)
     - Half the sum plus the longest
     - Verdicts
   * - c567177
     - 21.9
     - 132.3
     - loop, ff, 14.4
     - 80.6
     - PLL OPEN, drawn cell PASS
   * - 577c528
     - 26.0
     - 161.8
     - loop, ff, 17.8
     - 98.7
     - the same figures as c567177
   * - 6bbed23
     - 22.3
     - 138.1
     -
     -
     - the same figures; PLL FAIL only because ten fractional model rows
       it met still stood in the pending list

In the run of c567177, on the 8-core machine with nothing else running, the
drawn cell's configuration ended SIGNOFF PASS and the PLL's SIGNOFF OPEN,
every row met but the four fractional rows of transistors, which are not
built yet and stand in ``signoff/pending``; the faults check caught all four
planted faults in 2.9 minutes. The PLL's spec check took 17.9 minutes. After
the loop bench came the flow (section 4.2) and the model bench, 7.1 to 7.9
minutes and 7.2 to 8.2 CPU minutes a corner, of which its fractional part
took 2.4 to 2.8 CPU minutes against its own budget of 4 and the integer part
4.9 to 5.3, inside the 6 planned for it. The logic bench took 4.5 minutes.
Revision 577c528 changed only the documents and plots after c567177; its run
was slower in every bench on a busier machine (the whole loop 15.7 to 16.9
minutes), which left little to spare under 100. Revision 6bbed23 had the
same circuits, logic and model as c567177.

4. Calibration logic
====================

4.1 Sequence
------------

The logic in ``rtl/`` (top module ``calibration``, one module a file) is
clocked by the 100 MHz reference, and its fractional modulator by the
feedback (section 6). After reset it enables the bias, starts the
oscillator, trims the tail against the peak detector, searches the band by
counting both edges of the 200 MHz tap, releases the loop and declares lock
after 64 good cycles, in the steps of the following table, in reference
cycles of 10 ns.

.. list-table::
   :header-rows: 1
   :widths: 16 68 16

   * - Step
     - Action
     - Cycles
   * - Bias
     - bias enabled, fixed wait
     - 100
   * - Start
     - oscillator on at trim 8 and band 4, hold on
     - 50
   * - Trim
     - successive approximation over 4 bits from 8: each bit from the top
       is tried set and stays set while ``high`` is low in at least 4 of the
       window's last 7 samples, which keeps the highest code at or below
       the set point
     - 4 x 30
   * - Band trials
     - successive approximation over 3 bits, then the neighbour across the
       target, each trial 20 cycles settling, 128 counting and 6 reading.
       The smaller error wins, and a tie goes to the lower code.
     - 4 x 154
   * - Band check
     - the chosen band counted over 256 cycles. An error of 16 counts or
       more (50 MHz) sets ``search_fail`` and parks with hold on.
     - 282
   * - Release
     - hold off and pump on. After 800 cycles without lock ``lock_fail``
       is set and the sequencer parks.
     - up to 800
   * - Window check
     - where lock would first be declared, the window comparators are
       read. One set steps the band once toward the window (window_high:
       the code falls by one), holds vctrl at vmid and releases again with
       a new timeout.
     - 20, then up to 800
   * - Lock
     - 64 consecutive good cycles, declared on the edge that registers the
       64th and never on one that registers a slip or an outside cycle
     - 64

Both edges of the 200 MHz tap are counted, each by its own counter behind its
own window synchroniser, so the sum of the two counts can be odd and a count
is worth 6.25 MHz over 128 reference cycles and 3.125 MHz over 256; the
search fails when the check's count is 16 or more (50 MHz) from 3.2 GHz.
Release starts 11.68 us after reset, and ``lock_fail`` comes at 19.68 us at
the latest, or at 27.88 us after a window step. If the trim ends at 15, that
code was tried and found short, so STATUS bit 4 is set, the trim stays at 15
and the sequence goes on, since a dead oscillator is then caught by the
count. With the trim overridden, bit 4 is set when ``high`` is low in the
majority of the start step's last 7 cycles.

A good cycle has no slip and ``outside`` low. Slips are seen on fb/2, sampled
on the delayed reference (the doubler's 2.5 ns delay line, 1.85 to 4.1 ns
late over the corners) in the gaps between feedback edges: on its falling
edge in integer mode, and on both edges with the doubler, where successive
samples must always differ. The samples are compared on the delayed
reference's rising edge, in its own domain, and only the result crosses to
the reference's domain, through one flop, so no path depends on the line's
length.
``outside`` is ignored in fractional mode, since the modulator's excursion
reaches its 1 ns window. Lock is lost on the first slip or when ``outside``
is high in 4 of 16 cycles. The loss is sticky unless relock is enabled.
Every flop of the tap and feedback domains resets asynchronously and is
released through a synchroniser of its own domain.

4.2 Place and route
-------------------

``flow/run.py`` (``make flow``, and the sign-off's bench ``flow``) takes
``rtl/`` through the stock OpenROAD flow under ``$FLOW_HOME`` for sky130hd,
routed to the end, with the settings in ``flow/config.mk`` and the
constraints in ``flow/constraint.sdc``. The flow repairs at a slow corner
(ss, 100 C, 1.60 V) and a fast one (ff, -40 C, 1.95 V), the Liberty views
just outside the supply's 1.71 to 1.89 V, with margins of 0.1 ns for setup
and 0.15 ns for hold.

The SDC derates cells and nets by 5%, early and late, and clocks the
reference at 100 MHz, its falling edge within 0.5 ns for a duty of 45 to
55%, its delayed copy as a clock of its own 1.85 to 4.1 ns later (the
doubler's 2.5 ns line of kit delay cells, which spread 0.74 to 1.63 times),
the tap at 200 MHz, whose falling edge clocks the second
counter, and the feedback at 3.125 ns, its shortest fractional period of
3.75 ns less the divider's 0.625 ns reload lead. The modulus output keeps
0.4 ns after that period for its route and the divider's load flops.
Full-adder mapping is off, since the kit's full-adder cells make ripple
adders of 0.76 ns a bit at the slow corner, and no pin stands on the right
edge, where routed wires stopped short of their met3 pins.

The reference, the delayed reference, the tap and the feedback are separate
clocks. Every crossing lands on a synchroniser, except the divided feedback,
which lands on the two flops that sample it, the slip check's result, which
leaves the delayed domain on its rising edge and crosses on one flop, the
two tap counts, which the reference domain sums only after their
acknowledge has passed its synchroniser, the operating word, its spread
step and the mode, which change only while the modulator is held clear, and
the doubler into the slip check, which changes only as the loop is released
or held. Each crossing keeps a bound of the capturing clock's period (the
slip check's result 5.9 ns, the period less the line's longest delay) and
no hold check, and reset_n, high,
outside and the window comparators are bounded at 5 ns. The script then
reads the routed design's worst slacks with one corner's Liberty loaded at a
time, and counts the detailed router's markers, the antenna violations and
the markers of the flow's KLayout DRC deck on the final GDS. The flow's own
``make lvs`` fails as installed and is not used.

The flow's figures are listed in the following table (the flow bench of the
clean-clone CI run of revision c567177, 9.3 minutes with two threads); its
cell area is given in section 8.3.

.. list-table::
   :header-rows: 1
   :widths: 34 18 24 24

   * - Figure
     - Limit
     - Slow alone
     - Fast alone
   * - Worst setup slack
     - at least 0 ns
     - 0.0222
     - 1.3307
   * - Worst hold slack
     - at least 0 ns
     - 0.3590
     - 0.1411
   * - Router markers, antenna violations, DRC markers
     - 0
     - 0, 0, 0
     -
   * - Unconstrained endpoints and other gaps of check_setup
     -
     - 0
     - 0
   * - Slew, capacitance and fanout violations
     -
     - 0
     - 0

5. Registers
============

The registers sit on a synchronous bus in the reference domain, as listed in
the following table. Writes are taken from the third reference cycle after
reset_n rises.

.. list-table::
   :header-rows: 1
   :widths: 8 12 30 8 42

   * - Address
     - Name
     - Bits
     - Reset
     - Function
   * - 0
     - CONTROL
     - 0 start, 1 relock, 2 band override, 3 trim override
     - 0x00
     - start (reads 0) restarts from the bias step and clears the flags
   * - 1
     - BAND
     - 2:0
     - 4
     - override value when written, band in use when read
   * - 2
     - TRIM
     - 3:0
     - 15
     - override value when written, trim in use when read
   * - 3
     - AMPLITUDE
     - 1:0
     - 2
     - peak detector set point, 0.35, 0.40, 0.45 or 0.50 V
   * - 4
     - PUMP
     - 1:0
     - 1
     - pump current, 0.75, 1.0, 1.25 or 1.5 x 100 uA
   * - 5
     - STATUS
     - 0 locked, 1 search_fail, 2 lock_fail, 3 lock_lost, 4 amplitude short
       (the trim ended at 15), 7:5 step
     - 0x00
     - steps 0 bias, 1 start, 2 trim, 3 search, 4 release, 5 locked, 6 lost,
       7 parked
   * - 6
     - COUNT
     - 7:0
     - 0x00
     - signed error of the last window against its target, saturating at
       -128 and +127 (512 after a trial and 1024 after the check in
       integer mode); a start clears it
   * - 7
     - ID
     - 7:0
     - 0x32
     - constant
   * - 8
     - INT
     - 5:0
     - 16
     - integer part of N, staged
   * - 9, 10, 11
     - FRAC0, FRAC1, FRAC2
     - 7:0
     - 0x00
     - FRAC[7:0], FRAC[15:8] and FRAC[23:16], staged
   * - 12
     - MODE
     - 0 fractional, 1 doubler, 2 spread, 3 dither
     - 0x00
     - a write takes INT, FRAC and MODE into the operating word, clears the
       modulator and restarts the sequence as a start does; reads return
       the staged values
   * - 13
     - WINDOW
     - 0 window_low seen, 1 window_high seen, 2 band stepped, 3 a flag
       still set when lock was declared
     - 0x00
     - read only, from the window check; a start clears it
   * - 14, 15
     - ID
     - 7:0
     - 0x32
     - read as ID

6. Fractional mode
==================

6.1 Operation
-------------

In fractional mode the output is 200 MHz x N, with N = INT + FRAC/2^24 from
15.75 to 16.25 (3.15 to 3.25 GHz in 11.9 Hz steps). INT, FRAC and MODE are
staged, and a write of MODE takes all three into the operating word, clears
the modulator and restarts the calibration sequence as a start does.

The modulator (``rtl/modulator.sv``) is a MASH 1-1-1 of 24-bit accumulators
on the feedback clock, pipelined bit by bit so that it closes at the
feedback's shortest period (3.75 ns, modulus 12, less the divider's 0.625 ns
reload lead). Its output y lies in -3 to +4. The divider sees the word's
integer part plus y 42 feedback edges after the data enter, and INT before
that. The value that ``modulus`` holds after feedback edge k sets the length
of cycle k+1. Dither adds bit 0 of a 23-bit LFSR (x^23 + x^18 + 1, seed
0x5A3C17) to the input. The spread lowers the word by a step of W x 423 /
2^20 (8 fraction bits) each feedback cycle for 3175 cycles and raises it by
as much for the next 3175, a triangle 5003 ppm of N deep at 31.50 kHz with a
200 MHz feedback (1587 cycles a half without the doubler). The spread's step
and the search targets are worked out one bit a reference cycle after reset
and after each start, inside the bias step. ``artoq/modulator.py`` mirrors
the modulator bit for bit, and ``artoq/sequence.py`` runs the RTL modulator
alone in Icarus, which is where the model takes its sequences from.

Band search runs in the integer configuration in both modes (divider 32,
doubler off, loop held) and aims at 32 x N rounded over a trial and 64 x N
over the check, with N at the spread's centre when the spread is on (16 x N
and 32 x N without the doubler). From release onward the logic raises
``fractional`` and ``doubler`` and hands the divider the modulator's
modulus. Where lock would first be declared, the window check reads the
comparators on vctrl (section 4.1), which covers the spread, the target's
rounding and the drift at a fixed band.

6.2 Planned values
------------------

The analog parts of fractional mode other than the divider are not built in
transistors yet. The model carries them, and the prescaler's and divider's
delays, with the planned values listed in the following table, and every
fractional figure uses them. The third pole and the offset current were
sized on the model; the plan's 40 MHz pole and 9 uA gave 1.62 to 1.70 ps of
jitter at ss (Artoq design failures, section 1.16).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Planned value
     - Value
   * - Doubler delay
     - 2.5 ns
   * - Prescaler delay, divider delay
     - 60 ps, 150 ps
   * - Third pole R3, C3 (C3 counts in C2 in integer mode)
     - 21.2 kOhm, 0.3 pF (25 MHz)
   * - Offset current, copied from the pump's reference
     - 5 uA at a 100 uA pump
   * - Pump current in fractional mode
     - 0.5 of the code's current

6.3 Figures
-----------

The fractional rows are judged on the model with the modulus sequence of the
RTL modulator, run alone in Icarus in the bench's own folder, and the planned
values above. Their figures are listed in the following table, from the model
bench of the clean-clone CI run of revision c567177. Section 3 gives every
value of each row.

.. list-table::
   :header-rows: 1
   :widths: 40 18 14 14 14

   * - Row (model, fractional mode)
     - Limit
     - tt
     - ss
     - ff
   * - Bandwidth at 3.15, 3.2 and 3.25 GHz, worst of three gains (MHz)
     - 1.4 to 2.6
     - 2.31 to 2.44
     - 1.73 to 1.88
     - 1.90 to 2.07
   * - Phase margin, the same (deg)
     - at least 55
     - 58.88
     - 59.93
     - 56.76
   * - Integrated jitter, 10 kHz to 50 MHz, estimate (ps)
     - at most 1.5
     - 1.344
     - 1.387
     - 1.293
   * - Largest fractional spur, four channels (dBc)
     - at most -45
     - -62.1
     - -63.8
     - -62.2
   * - Spurs at 100 and 200 MHz, reference duty 45 and 55% (dBc)
     - at most -40
     - -46.4
     - -48.5
     - -45.4
   * - Lock voltage: three channels, the spread's low end, searched at the
       other temperature end (V)
     - 0.5 to 1.3
     - 0.712 to 0.987
     - 0.663 to 1.013
     - 0.576 to 1.020
   * - Mean frequency against the word (ppm)
     - within 0.1
     - 0.0019
     - 0.0019
     - 0.0019
   * - Spread depth (ppm) and rate (kHz)
     - 4900 to 5100, 30 to 33
     - 5003.5, 31.50
     - 5003.3, 31.50
     - 5003.4, 31.50
   * - Lock from cold start at the three channels, the logic in Icarus (us)
     - at most 20
     - 12.49 to 13.04
     - 12.50 to 12.52
     - 12.50 to 13.32

The jitter adds the device noise of integer mode's sources through the
fractional loop to the RTL sequence's quantization noise through the
edge-by-edge model, whose fitted charge gains fold it. At tt the device
noise is 0.93 to 0.95 ps (the pump's 0.68 and the offset current's 0.53 the
largest) and the quantization 0.88 to 0.95 ps with up to 0.17 ps of
folding. At ss, the worst corner, the device noise is 1.09 to 1.12 ps (the
pump's share the largest, then the offset current's) and the quantization
0.75 to 0.81 ps with up to 0.16 ps of folding. The RTL's sequence through
the linear loop agrees with the one-sided formula within 1% (0.885 against
0.887 ps at 3.15 GHz, tt). With the offset the feedback leads the reference
by -0.14 to 1.01 ns over the runs, so the largest excursions cross to the
other side by up to 0.14 ns, where the fitted charge gains fold the
quantization noise. The stretch row (at most 1.2 ps) is missed at every
corner. The typical run draws ``plots/fractional_noise.png`` (section 9)
with the quantization and folding beside each device source.

The fractional spur is the largest line of the edge model's phase over 2^16
PFD cycles at 3.15, 3.2 and 3.25 GHz and 195 kHz from an integer channel.
The reference spurs are the 100 and 200 MHz lines of the oscillator-side
control ripple. The 100 MHz line, from the doubler's duty error, sets the
row (-45.4 to -48.7 dBc); the 200 MHz one lies at -57.9 to -61.7 dBc. No
window step was needed at any channel of the three corners.
``python3 benches/logic/run.py cold --parameters FILE --channel HZ`` runs
the fractional cold start alone.

6.4 Logic bench in fractional mode
----------------------------------

The logic bench's fractional cases are listed in the following table (the
logic bench of the clean-clone CI run of revision c567177, the logic in
Icarus around the model's plant). Every case also checks that each modulus
the plant took equals the logic's own, and that no output is unknown.

.. list-table::
   :header-rows: 1
   :widths: 24 52 24

   * - Case
     - What it does
     - Result
   * - modulator_words
     - 8 words (FRAC 0, 1, 2^23, 2^24 - 1, near-integer ones, 3.15 and
       3.25 GHz), dither off, 4000 feedback cycles each against the mirror
     - all equal, y -2 to +3
   * - modulator_words_dither
     - the same with dither on
     - all equal, y -2 to +4
   * - modulator_mean
     - 32768 cycles at 3.17 GHz, dither off and on, the running sum
       against the word's
     - within 1.95 cycles
   * - modulator_spread, modulator_spread_single
     - the spread's depth and rate from the RTL's own modulus, with and
       without the doubler
     - 5003.2 and 5001.6 ppm, 31.496 and 31.506 kHz
   * - fractional_3150, fractional_3200, fractional_3250, fractional_spread
     - search and lock at each channel and with the spread on, the band
       against the model's search
     - bands 3, 3, 2 and 3, lock in 12.49 to 12.58 us
   * - window_integer, window_fractional
     - every band moved by +110 or -90 MHz at release, so the lock point
       falls outside the window
     - band 3 to 4 and 3 to 2, relock at 0.754 and 1.012 V, WINDOW 0x05
       and 0x06
   * - fractional_slip_45, fractional_slip_55
     - locked at 45 and 55% reference duty: no false slip over 505
       cycles, ``outside`` forced and ignored, one and two dropped
       feedback pulses
     - each caught two cycles later
   * - mode_change
     - MODE written while locked, integer to fractional and back
     - each write restarts, lock again in 12.45 and 12.54 us,
       ``lock_lost`` clear

7. Power by block
=================

The supply current of each block was measured in the locked loop by
``make power`` (``artoq/power.py``, recorded in ``runs/power.txt``) on
revision 4e87b2b. It runs the whole transistor loop (schematic blocks, the
drawn cell ``phases`` extracted) from the loop bench's preset codes and lock
voltage, with each block's vdd pin on its own 0 V source, and averages over
the last three of five reference cycles. The currents at tt are listed in
the following table beside the budget at typical (Artoq architecture,
section 6), with ff's models at 1.89 V and 105 C, the highest power, beside
them.

.. list-table::
   :header-rows: 1
   :widths: 26 30 11 11 11 11

   * - Budget line
     - Blocks
     - Budget (mA)
     - tt (mA)
     - tt (mW)
     - ff, 1.89 V, 105 C (mW)
   * - Oscillator tail
     - vco
     - 1.2
     - 1.007
     - 1.81
     - 2.21
   * - Driver
     - driver
     - 6.0
     - 5.827
     - 10.49
     - 14.63
   * - Four buffers
     - phases
     - 6.0
     - 7.339
     - 13.21
     - 21.83
   * - Dividers
     - divide2, divide16
     - 2.0
     - 1.681
     - 3.03
     - 4.66
   * - PFD, pump, bias, detector
     - pfd, chargepump, bias, peakdetector, loopfilter
     - 0.6
     - 0.613
     - 1.09
     - 1.49
   * - Logic
     - calibration
     - 0.4 (estimate)
     - not simulated
     -
     -
   * - Total
     -
     - 16.2
     - 16.467
     - 29.64
     - 44.82

The four buffers draw more than their share, so the blocks alone exceed the
budget's total before the logic is counted. With the logic's estimate added,
the IP draws about 30.4 mW at tt, inside the specification's 36 mW, which
holds at typical alone. The sign-off's closed-loop power row in section 3
comes from the whole loop's last 20 cycles.

8. Drawn cell and area
======================

8.1 Drawing
-----------

The polyphase network and its four buffers are drawn device by device on the
kit's layers by ``layout/phases.py`` (klayout.db) as the cell ``phases``,
87.60 by 114.15 um; ``make layout`` writes ``build/layout/phases.gds``, and
``plots/layout_phases.png`` (``layout/picture.py``) shows it. Signal flows
down. Two input tracks feed the network's three stages. Each stage is a row
of four branches, a 5.73 by 7.53 um res_high_po beside its MIM capacitor,
every branch the same drawing one 17.2 um column on; branch k takes its
capacitor from node k-1 on a bus of four node tracks below the row. Every
track spans the full width whichever columns it joins and lies between two
vss shields, so each node sees the same load, and every capacitor's drop
from its bus has one length. Each row has a dummy capacitor before its first
branch and a dummy resistor after its last, tied to vss. Each buffer stands
under its output branch as a column of four tiles, one a stage: the coupling
capacitor with the stage's 20 kOhm bias resistor folded in four under it,
then the inverter as a strip of horizontal fingers, nfet and pfet facing
across the gate strap, its gate from the plate above and its drain to the
plate below. The buffers stand in a row with one orientation, between met4
shields, each with its supply rails down its sides.

8.2 Checks
----------

``signoff run signoff/phases.toml`` in the clean-clone CI run of revision
c567177 found nothing in DRC (the kit's KLayout deck and Magic's full
rules), matched in LVS (Magic and netgen), and caught the planted layout
fault, one first-stage capacitor drawn on the wrong input, in LVS. It judges
the cell alone on its network bench (``benches/network.sp``): the extracted
cell (capacitance only) driven from 0.5 V with 0.19 V a side through the
followers' 50 ohm, each output on 20 fF.

Drawing the cell changed the buffer. On the first floorplan the extracted
chain gave -9.8 to 7.3 deg at ss: its wiring put 8 to 11 fF on each buffer
node, where each stage's pole sits near 3.2 GHz. The buffer now has
low-threshold nfets, 0.15 um long in stages 2 and 3, short tiled wiring, and
its output stage coupled and self-biased as the gain stages (Artoq design
failures, section 1.12).

8.3 Area
--------

The drawn cell's area is the ``phases_area`` row of section 3. The
calibration logic, placed and routed by the stock OpenROAD flow
(``make flow``), takes 46221 um2 of standard cells in a die of 341.8 by
341.8 um, 40% of its core (the flow bench of the clean-clone CI run of
revision c567177). Fractional mode's logic, the modulator pipelined bit by
bit among it, added 34590 um2 to the integer logic's 11631 um2. The
oscillator, driver, dividers, PFD, pump, filter, bias, peak detector and
coils are not drawn, so the IP's area is not known yet.

9. Plots
========

The tuning curves of every band at tt, at the oscillator bench's calibrated
trim, are shown below (``make plots`` on revision d53234c, schematic). The
grey band is the range every corner must cover, and the locking band is
drawn heavier.

.. image:: ../plots/tuning_curves.png

The lock transient of the whole transistor loop at tt is shown below (the
run of ``make lock`` on revision 77916e6, whose circuits d53234c keeps,
schematic blocks with the drawn cell extracted). It starts 20 mV above the
lock voltage with the reference 100 ps early.

.. image:: ../plots/lock_transient.png

The settling run's response to a 50 ps reference step at tt is shown below
beside the model's (loop bench of the CI run of cd23b38, behavioural
oscillator and dividers with the transistor PFD, pump, filter and bias,
schematic).

.. image:: ../plots/settling.png

The phase noise by source at tt is shown below (model bench of the CI run of
c567177, an estimate from the oscillator's impulse sensitivity and
``.noise`` of each source through the loop model). Its data stand beside it
in ``plots/phase_noise.txt``.

.. image:: ../plots/phase_noise.png

The fractional phase noise by source at tt, at 3.25 GHz, the channel of the
largest jitter, is shown below (model bench of the CI run of c567177, the RTL
modulator's sequence through the edge model beside the device sources
through the fractional loop, with the planned values of section 6.2). Its
data, bin means over 200 logarithmic bins, stand beside it in
``plots/fractional_noise.txt``.

.. image:: ../plots/fractional_noise.png

The drawn cell ``phases`` is shown below (``layout/picture.py`` from the GDS
that ``layout/phases.py`` writes, redrawn by ``make plots`` on revision
d53234c).

.. image:: ../plots/layout_phases.png

10. Open items
==============

The items still open at this revision are those of ``signoff/pending``.
Fractional mode runs on the model and in the logic. Its analog parts are not
built in transistors yet, so its four transistor rows (the divider's moduli,
the fractional loop's count and cycles against the model, and its power) and
those parts stand there as not built. The one item out of reach, by analysis
and three recorded attempts (Artoq design failures, section 1.14), is listed
in the following table with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Item
     - Open because
     - Best figure
   * - gain at two crossings
     - the locking band's local gain at ff, 105 C and 1.71 V, and at ss
       with res and cap low (``make crossings``, schematic)
     - 153.3 and 155.9 MHz/V against at least 161.5

Two stretch rows miss, and gate nothing: the I/Q phase error within 1 deg
(worst 2.29 deg at ss, extracted) and the edge shift under supply ripple
(worst 3.28 ps at ss, extracted). The jitter stretch row (at most 1.2 ps) is
met, 0.70 ps at ss (model). In fractional mode the jitter stretch row (at
most 1.2 ps) is missed at every corner, 1.387 ps at ss at worst, and the
fractional spur's stretch row (at most -55 dBc) is met, -62.1 dBc at worst
(model).
