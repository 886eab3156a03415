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

The same loop also runs fractional-N (section 6). The PFD then compares at
200 MHz behind a reference doubler, a multi-modulus divider steps by one
oscillator cycle, the pump runs at half its current with an offset, a third
filter pole is switched in, and a MASH 1-1-1 modulator in the logic places
the output anywhere from 3.15 to 3.25 GHz in 11.9 Hz steps, with an optional
0.5% down-spread at 31.5 kHz. Fractional mode is built in the logic and on
the model; its analog parts are not built in transistors yet.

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

The logic's ports of fractional mode are listed in the following table. The
analog parts that they serve are not built in transistors yet, so the
analog top has no pins for them, and the model stands in for those parts.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - ``calibration`` port
     - Direction
     - Function
   * - reference_delayed
     - in
     - the doubler's delay line, the reference about 2.5 ns late; the slip
       check samples on it
   * - window_high, window_low
     - in
     - window comparators, vctrl above vmid + 0.3 V and below vmid - 0.3 V
   * - fractional
     - out
     - third pole in, pump current halved, divider follows ``modulus``
   * - doubler
     - out
     - PFD compares at both reference edges
   * - modulus
     - out
     - divider modulus in oscillator cycles (6 bits), feedback domain, 32
       in integer mode

3. Electrical characteristics
=============================

The tables of this section are written by ``artoq/datasheet.py``
(``make datasheet``) from the values of the last sign-off run and the locked
limits. A stretch row is printed and gates nothing.

.. include:: characteristics.rst

The lock rows come from the whole transistor loop, schematic blocks with the
drawn cell extracted, started at each corner's preset band, trim and lock
voltage with the reference 100 ps early and run for 0.5 us. Its figures in
the clean-clone CI run of c567177 are listed in the following table. The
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
     - 13.0
   * - ss
     - 1, 12, 0.9459
     - 13.67
     - 2731
     - 23.98
     - 0.9469
     - 12.0
   * - ff
     - 6, 4, 1.0738
     - 21.40
     - 2561
     - 38.03
     - 1.0722
     - 13.4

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
own window synchroniser, so a count is worth 6.25 MHz over 128 reference
cycles and 3.125 MHz over 256. Release starts 11.68 us after reset, and
``lock_fail`` comes at 19.68 us at the latest, or at 27.88 us after a window
step. If the trim ends at 15, that
code was tried and found short, so STATUS bit 4 is set, the trim stays at 15
and the sequence goes on, since a dead oscillator is then caught by the
count. With the trim overridden, bit 4 is set when ``high`` is low in the
majority of the start step's last 7 cycles.

A good cycle has no slip and ``outside`` low. Slips are seen on fb/2, sampled
on the delayed reference in the gaps between feedback edges: on its falling
edge in integer mode, and on both edges with the doubler, where successive
samples must always differ. ``outside`` is ignored in fractional mode. Lock is lost on the first slip or when ``outside`` is high in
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

The modulator is a MASH 1-1-1 of 24-bit accumulators on the feedback clock,
pipelined bit by bit so that it closes at the feedback's shortest period
(3.75 ns, modulus 12, less the divider's 0.625 ns reload lead). Its output y
lies in -3 to +4. The divider sees the word's integer part plus y 42
feedback edges after the data enter, and INT before that. The value that
``modulus`` holds after feedback edge k sets the length of cycle k+1. Dither
adds bit 0 of a 23-bit LFSR (x^23 + x^18 + 1, seed 0x5A3C17) to the input.
The spread lowers the word by a step of W x 423 / 2^20 each feedback cycle for
3175 cycles and raises it by as much for the next 3175, a triangle 5003 ppm of
N deep at 31.50 kHz with a 200 MHz feedback (1587 cycles a half without the
doubler).

Band search runs in the integer configuration in both modes (divider 32,
doubler off, loop held) and aims at 32 x N rounded over a trial and 64 x N
over the check, with N at the spread's centre when the spread is on. From
release onward the logic raises ``fractional`` and ``doubler`` and hands the
divider the modulator's modulus. Where lock would first be declared, the
window check reads the comparators on vctrl (section 4), which covers the
spread, the target's rounding and the drift at a fixed band.

6.2 Planned values
------------------

The analog parts of fractional mode are not built in transistors yet. The
model carries them with the planned values listed in the following table,
and every fractional figure uses them. The third pole and the offset current
were sized on the model (Artoq design failures, section 1.16).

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
edge-by-edge model, whose fitted charge gains fold it. At ss, the worst
corner, the device noise is 1.09 to 1.12 ps (the pump's share the largest,
then the offset current's) and the quantization 0.75 to 0.81 ps with up to
0.16 ps of folding. The stretch row (at most 1.2 ps) is missed at every
corner. The fractional spur is the largest line of the edge model's phase
over 2^16 PFD cycles at 3.15, 3.2 and 3.25 GHz and 195 kHz from an integer
channel. The reference spurs are the 100 and 200 MHz lines of the
oscillator-side control ripple; the 100 MHz line, from the doubler's duty
error, sets the row. No window step was needed at any channel of the three
corners.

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

8. Area
=======

The drawn cell ``phases``, the polyphase network and its four buffers, is
87.60 by 114.15 um (``layout/phases.py``), and its area is the
``phases_area`` row of section 3. The calibration logic, placed and routed
by the stock OpenROAD flow (``make flow``), takes 46221 um2 of standard
cells in a die of 341.8 by 341.8 um, 40% of its core (the flow bench of the
clean-clone CI run of revision c567177). Fractional mode's logic, the modulator
pipelined bit by bit among it, added 34590 um2 to the integer logic's
11631 um2. The oscillator,
driver, dividers, PFD, pump, filter, bias, peak detector and coils are not
drawn, so the IP's area is not known yet.

9. Plots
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
the fractional loop's count and cycles against the model, and its power)
and those parts stand there as not built. The one item out of reach, by analysis and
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
met, 0.70 ps at ss (model). In fractional mode the jitter stretch row (at
most 1.2 ps) is missed at every corner, 1.387 ps at ss at worst, and the
fractional spur's stretch row (at most -55 dBc) is met, -62.1 dBc at worst
(model).
