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
self-biased buffers square into 20 fF each. The followers also feed a CML
divide-by-2 and a divide-by-16 with a TSPC first stage. A tri-state PFD, a
cascoded charge pump and a second-order passive filter close the loop. The
bias block holds vmid and the varactor biases from a pnp bandgap, feeds the
oscillator's tail from a PTAT branch and the driver from the pump's
reference, and serves the other blocks from a constant-gm core. A peak detector serves the calibration logic, which trims
the tail, searches the band and reports lock. The polyphase network and its
four buffers are drawn as one cell, ``phases``.

The quadrature technique is that of "A 3.2-GHz Quadrature Signal Generator
Based on a Single-Stage LC VCO in 0.25-um CMOS Process" (Lin, Wang, Chiu, Lu
and Chuang), carried to SKY130 as ``doc/adaptation.rst`` describes.

The blocks are connected as in the following diagram.

::

    ref 100 MHz --> pfd --up/dn--> chargepump --+--> loopfilter
                    ^   \                       |
                    |    outside              vctrl
                    |                           v
      divide16 <-- divide2 <--+-- driver <-- vco (pair, 3 varactor slices, bank) <--> coil x2
      fb, tap                 |                 |
                              v                 v
                    +---------------------+   peakdetector --> high
                    | phases (drawn cell) |
                    |  polyphase          |
                    |  4 x buffer         | --> I, Q, Ib, Qb (20 fF each)
                    +---------------------+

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
     - 3, 8, 1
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
     - divided output, 100 MHz
   * - tap
     - tap
     - 200 MHz tap of divide16, both edges counted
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

3. Electrical characteristics
=============================

The tables of this section are written by ``artoq/datasheet.py``
(``make datasheet``) from the values of the last sign-off run and the locked
limits. A stretch row is printed and gates nothing.

.. include:: characteristics.rst

The lock rows come from the whole transistor loop, schematic blocks with the
drawn cell extracted, started at each corner's preset band, trim and lock
voltage with the reference 100 ps early and run for 0.5 us. Its figures in
the clean-clone CI run of cd23b38 are listed in the following table. The
lock error is the largest phase error over the last 20 reference cycles,
the correction the mean frequency over the first ten feedback cycles less
3.2 GHz, signed toward the initial error, and vctrl the mean over the last
100 ns, which must lie within 5 mV of the preset.

.. list-table::
   :header-rows: 1
   :widths: 10 16 14 14 14 14 18

   * - Corner
     - Preset band, trim, vctrl (V)
     - Lock error (ps)
     - Correction (kHz)
     - Power (mW)
     - vctrl (V)
     - Minutes on one core
   * - tt
     - 3, 7, 0.9271
     - 10.99
     - 2526
     - 29.51
     - 0.9269
     - 10.2
   * - ss
     - 1, 12, 0.9459
     - 13.67
     - 2731
     - 23.98
     - 0.9469
     - 9.6
   * - ff
     - 6, 4, 1.0738
     - 21.40
     - 2561
     - 38.03
     - 1.0722
     - 9.6

Every feedback cycle held 32 oscillator cycles at each corner. The power row
is judged at tt alone. The 20 mV pull-in of ``make lock`` (1.0 us, recorded
in ``runs/lock_tt.txt``, ``runs/lock_ss.txt`` and ``runs/lock_ff.txt``, revision
77916e6, whose circuits 4e87b2b keeps) ended at 5.39 ps at tt, 22.05 ps at
ss and 1.59 ps at ff.

4. Calibration sequence
=======================

The logic is clocked by the reference. After reset it runs the steps in the
following table, in reference cycles of 10 ns.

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
   * - Lock
     - 64 consecutive good cycles, declared on the edge that registers the
       64th and never on one that registers a slip or an outside cycle
     - 64

Both edges of the 200 MHz tap are counted, each by its own counter behind its
own window synchroniser, so a count is worth 6.25 MHz over 128 reference
cycles and 3.125 MHz over 256. Release starts 11.68 us after reset, and
``lock_fail`` comes at 19.68 us at the latest. If the trim ends at 15, that
code was tried and found short, so STATUS bit 4 is set, the trim stays at 15
and the sequence goes on, since a dead oscillator is then caught by the
count. With the trim overridden, bit 4 is set when ``high`` is low in the
majority of the start step's last 7 cycles.

A good cycle has no slip (fb/2 sampled on the reference's falling edge) and
``outside`` low. Lock is lost on the first slip or when ``outside`` is high in
4 of 16 cycles. The loss is sticky unless relock is enabled.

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
     - signed error of the last window, saturating at -128 and +127, as the
       count less 512 after a trial and less 1024 after the check; a start
       clears it
   * - 7
     - ID
     - 7:0
     - 0x32
     - constant

6. Power by block
=================

The supply current of each block was measured in the locked loop by
``make power`` (``artoq/power.py``, recorded in ``runs/power.txt``) on
revision 4e87b2b. It runs the whole transistor
loop (schematic blocks, the drawn cell ``phases`` extracted) from the loop
bench's preset codes and lock voltage, with each block's vdd pin on its own
0 V source, and averages over the last three of five reference cycles. The
currents at tt are listed in the following table beside the budget at
typical (Artoq architecture, section 6), with ff's models at 1.89 V and
105 C, the highest power, beside them.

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

7. Area
=======

The drawn cell ``phases``, the polyphase network and its four buffers, is
87.60 by 114.15 um (``layout/phases.py``), and its area is the
``phases_area`` row of section 3. The calibration logic, placed and routed
by the stock OpenROAD flow (``make flow``), takes 11631 um2 of standard
cells in a die of 163.2 by 163.2 um, 43% of its core. The oscillator,
driver, dividers, PFD, pump, filter, bias, peak detector and coils are not
drawn, so the IP's area is not known yet.

8. Plots
========

The tuning curves of every band at tt, at the oscillator bench's calibrated
trim, are shown below (``make plots`` on revision d53234c, schematic). The
grey band is the range
every corner must cover, and the locking band is drawn heavier.

.. image:: ../plots/tuning_curves.png

The lock transient of the whole transistor loop at tt is shown below
(the run of ``make lock`` on revision 77916e6, whose circuits d53234c keeps,
schematic blocks with the drawn cell extracted). It starts 20 mV above the lock voltage with the reference 100 ps
early.

.. image:: ../plots/lock_transient.png

The settling run's response to a 50 ps reference step at tt is shown below
beside the model's (loop bench of the CI run of cd23b38, behavioural
oscillator and dividers with the transistor PFD, pump, filter and bias,
schematic).

.. image:: ../plots/settling.png

The phase noise by source at tt is shown below (model bench of the CI run of
cd23b38, an estimate from the oscillator's impulse sensitivity and
``.noise`` of each source through the loop model). Its data stand beside it
in ``plots/phase_noise.txt``.

.. image:: ../plots/phase_noise.png

The drawn cell ``phases`` is shown below (``layout/picture.py`` from the GDS
that ``layout/phases.py`` writes, redrawn by ``make plots`` on revision
d53234c).

.. image:: ../plots/layout_phases.png

9. Open items
=============

The items still open at this revision are those of ``signoff/pending``.
Fractional mode is not built yet, so its fourteen binding rows and its
parts stand there as not built. The one item out of reach, by analysis and
three recorded attempts (Artoq design failures, section 1.14), is listed in
the following table with its best figure.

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
met, 0.70 ps at ss (model).
