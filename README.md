# Artoq

Artoq is a 3.2 GHz four-phase clock PLL on SKY130 at 1.8 V for the transmitter of a 12.8 Gb/s serial link. It delivers I, Q, Ib and Qb to the quarter-rate final multiplexer. One LC oscillator with an all-PMOS cross-coupled pair, three series-capacitor varactor slices and a 3-bit MIM bank drives, through two source followers, a passive three-stage RC polyphase network, whose outputs four AC-coupled self-biased buffers square into 20 fF each. The followers also feed a CML divide-by-2 and a divide-by-16 (TSPC first stage), so N = 32 against a 100 MHz reference. A tri-state PFD, a cascoded charge pump and a second-order passive filter close the loop. The bias block holds vmid and the three varactor biases from a pnp bandgap, independent of the supply, feeds the oscillator's tail from a PTAT branch so the tank's amplitude holds over temperature, feeds the driver from the pump's reference (0.4 vdd over res_high_po), and serves the other blocks from a constant-gm core. The varactor biases and the tail reference's gates sit behind 22 to 27 kHz low-passes that keep the bandgap's noise off the tank; a timer started by en shorts them for the first 0.64 to 1.22 us, after every bias has settled and before the trim. A peak detector serves the calibration logic, which trims the tail, searches the band and reports lock. The polyphase network and its four buffers are drawn as one cell, `phases`, and every sign-off bench simulates it extracted.

The same loop also runs fractional-N. A reference doubler lets the PFD compare at 200 MHz, the dividers become a multi-modulus chain that steps by one oscillator cycle, the pump runs at half its current with a small offset, a third filter pole is switched in, and a MASH 1-1-1 modulator in the logic sets the modulus each feedback cycle, so the output can be placed anywhere from 3.15 to 3.25 GHz in 11.9 Hz steps and spread 0.5% downward at 31.5 kHz. Fractional mode is built in the logic and on the model. Its analog parts (doubler, 2/3 prescaler and multi-modulus divider, the pump's half-current bit and offset, the third pole and the window comparators) are not built in transistors yet, and the model carries them with planned values (section 4).

The quadrature technique is that of "A 3.2-GHz Quadrature Signal Generator Based on a Single-Stage LC VCO in 0.25-um CMOS Process" (Lin, Wang, Chiu, Lu and Chuang), carried to SKY130 as `doc/adaptation.rst` describes.

## 1. Block diagram

```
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
```

Each block is one hand-written SPICE subcircuit in `spice/`, with the reason for each size beside the device. `spice/pll.spice` wires them together and is included by the decks; `spice/phases.spice` is the drawn cell's schematic, the network and four buffers, and `layout/phases.py` draws it.

## 2. Calibration logic

The logic in `rtl/` (top module `calibration`, one module a file) is clocked by the 100 MHz reference, and its fractional modulator by the feedback (section 2.1). After reset it enables the bias, starts the oscillator at trim 8 and band 4 with vctrl held at vmid, trims the tail against the peak detector, searches the band by counting both edges of the 200 MHz tap, releases the loop and declares lock after 64 good cycles. Each tap edge has its own counter and its own window synchroniser, so the sum of the two counts can be odd and a count is worth 6.25 MHz over 128 reference cycles. The chosen band is counted once more over 256 cycles (3.125 MHz a count), and the search fails when that count is 16 or more (50 MHz) from 3.2 GHz. A good cycle has no slip and `outside` low. Slips are seen on fb/2, sampled on the delayed reference (the doubler's 2.5 ns delay line, 1.85 to 4.1 ns late over the corners) in the gaps between feedback edges: on its falling edge in integer mode, and on both edges with the doubler, where successive samples must always differ. The samples are compared on the delayed reference's rising edge, in its own domain, and only the result crosses to the reference's domain, through one flop, so no path depends on the line's length. Lock is lost on the first slip or when `outside` is high in 4 of 16 cycles, and the loss is sticky unless relock is enabled. Every flop of the tap and feedback domains resets asynchronously and is released through a synchroniser of its own domain.

The sequence is given in the following table, in reference cycles of 10 ns.

| Step | Action | Cycles |
|---|---|---|
| Bias | bias enabled, fixed wait | 100 |
| Start | oscillator on at trim 8, band 4, hold on | 50 |
| Trim | successive approximation over 4 bits from 8: each bit from the top is tried set and stays set while `high` is low in at least 4 of the window's last 7 samples, which keeps the highest code at or below the set point | 4 x 30 |
| Band trials | successive approximation over 3 bits, then the neighbour across the target; the smaller error wins, a tie goes to the lower code (20 settling, 128 counting, 6 reading) | 4 x 154 |
| Band check | the chosen band counted over 256 cycles; 16 counts or more sets `search_fail` and parks with hold on | 282 |
| Release | hold off, pump on; `lock_fail` and park after 800 cycles without lock | up to 800 |
| Window check | where lock would first be declared, the window comparators are read; one set steps the band once toward the window (window_high: the code falls by one), holds vctrl at vmid and releases again with a new timeout | 20, then up to 800 |
| Lock | 64 consecutive good cycles, declared on the edge that registers the 64th and never on one that registers a slip or an outside cycle | 64 |

Release starts 11.68 us after reset, and `lock_fail` comes at 19.68 us at the latest, or at 27.88 us after a window step. If the trim ends at 15, that code was tried and found short, so STATUS bit 4 is set, the trim stays at 15 and the sequence goes on, since a dead oscillator is then caught by the count. With the trim overridden, bit 4 is set when `high` is low in the majority of the start step's last 7 cycles.

### 2.1 Fractional mode

In fractional mode the output is 200 MHz x N, with N = INT + FRAC/2^24 between 15.75 and 16.25. The modulator (`rtl/modulator.sv`) is a MASH 1-1-1 of 24-bit accumulators on the feedback clock, pipelined bit by bit so that it closes at the feedback's shortest period. Its output y lies in -3 to +4, and the divider sees the word's integer part plus y 42 feedback edges after the data enter, and INT before that. Dither adds bit 0 of a 23-bit LFSR (x^23 + x^18 + 1, seed 0x5A3C17) to the input. The spread lowers the word by a step of W x 423 / 2^20 (8 fraction bits) each feedback cycle for 3175 cycles and raises it by as much for the next 3175, a triangle 5003 ppm of N deep at 31.50 kHz with a 200 MHz feedback (1587 cycles a half without the doubler). The spread's step and the search targets are worked out one bit a reference cycle after reset and after each start, inside the bias step. `artoq/modulator.py` mirrors the modulator bit for bit, and `artoq/sequence.py` runs the RTL modulator alone in Icarus, which is where the model takes its sequences from.

Band search runs in the integer configuration in both modes (divider 32, doubler off, loop held) and aims at the channel's count, 32 x N rounded over a trial and 64 x N over the check, with N at the spread's centre when the spread is on (16 x N and 32 x N without the doubler). From release onward the logic raises `fractional` and `doubler` and hands the divider the modulator's modulus. The window check then covers the spread, the target's rounding and the drift at a fixed band. The lock detector ignores `outside` in fractional mode, since the modulator's excursion reaches its 1 ns window.

The ports of `calibration` are listed in the following table.

| Port | Direction | Width | Reset | Meaning |
|---|---|---|---|---|
| reference | in | 1 | | 100 MHz reference clock |
| reset_n | in | 1 | | asynchronous reset, active low, released in each domain through its own synchroniser |
| tap | in | 1 | | 200 MHz tap of divide16, both edges counted |
| feedback | in | 1 | | fb, 100 MHz in integer mode, 3.75 to 6.25 ns periods in fractional mode |
| high | in | 1 | | peak detector, amplitude above the set point |
| outside | in | 1 | | PFD phase window, sampled on the reference's falling edge; ignored in fractional mode |
| reference_delayed | in | 1 | | the doubler's delay line, the reference 1.85 to 4.1 ns late; the slip check samples and compares on it |
| window_high, window_low | in | 1 each | | comparators, vctrl above vmid + 0.3 V and below vmid - 0.3 V, each through a two-flop synchroniser |
| addr, wdata, write | in | 4, 8, 1 | | register bus |
| bias_enable | out | 1 | 0 | bias on |
| oscillator_enable | out | 1 | 0 | oscillator on, from the start step (the analog top's oscillator_enable; en serves the bias and the peak detector) |
| band | out | 3 | 4 | band in use |
| trim | out | 4 | 15 | tail trim code in use |
| amplitude | out | 2 | 2 | peak detector set point (0.35, 0.40, 0.45, 0.50 V) |
| pump | out | 2 | 1 | pump current (0.75, 1.0, 1.25, 1.5 x 100 uA) |
| hold | out | 1 | 1 | vctrl held at vmid, pump idle |
| locked | out | 1 | 0 | 64 good cycles seen and no loss since |
| search_fail | out | 1 | 0 | the chosen band is 50 MHz or more off; parked with hold on |
| lock_fail | out | 1 | 0 | no lock within 8 us of release; parked with hold on |
| lock_lost | out | 1 | 0 | lock lost, held until reset or a start |
| rdata | out | 8 | 0 | register read data, one cycle after addr |
| fractional | out | 1 | 0 | third pole in, pump current halved (the pump's code is {fractional, pump}), divider follows `modulus`; from release onward when MODE bit 0 is set |
| doubler | out | 1 | 0 | PFD compares at both reference edges; with `fractional` when MODE bit 1 is set |
| modulus | out | 6 | 32 | divider modulus in oscillator cycles, feedback domain; the value after rising edge k sets the length of cycle k+1; 32 until the fractional configuration runs |

The registers sit on a synchronous bus in the reference domain, as listed in the following table. Writes are taken from the third reference cycle after reset_n rises.

| Address | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0 | CONTROL | 0 start, 1 relock, 2 band override, 3 trim override | 0x00 | start (reads 0) restarts from the bias step and clears the flags |
| 1 | BAND | 2:0 | 4 | write: override value; read: band in use |
| 2 | TRIM | 3:0 | 15 | write: override value; read: trim in use |
| 3 | AMPLITUDE | 1:0 | 2 | set point code |
| 4 | PUMP | 1:0 | 1 | pump code |
| 5 | STATUS | 0 locked, 1 search_fail, 2 lock_fail, 3 lock_lost, 4 amplitude short (the trim ended at 15), 7:5 step | 0x00 | steps: 0 bias, 1 start, 2 trim, 3 search, 4 release, 5 locked, 6 lost, 7 parked |
| 6 | COUNT | 7:0 | 0x00 | signed error of the last window against its target, saturating at -128 and +127 (the targets are 512 after a trial and 1024 after the check in integer mode); a start clears it |
| 7 | ID | 7:0 | 0x32 | constant |
| 8 | INT | 5:0 | 16 | integer part of N, staged |
| 9, 10, 11 | FRAC0, FRAC1, FRAC2 | 7:0 | 0x00 | FRAC[7:0], FRAC[15:8], FRAC[23:16], staged |
| 12 | MODE | 0 fractional, 1 doubler, 2 spread, 3 dither | 0x00 | a write takes INT, FRAC and MODE into the operating word, clears the modulator and restarts the sequence as a start does; reads return the staged values |
| 13 | WINDOW | 0 window_low seen, 1 window_high seen, 2 band stepped, 3 a flag still set when lock was declared | 0x00 | read only, from the window check; a start clears it |
| 14, 15 | ID | 7:0 | 0x32 | read as ID |

`flow/run.py` (`make flow`, and the sign-off's bench `flow`) takes `rtl/` through the stock OpenROAD flow under `$FLOW_HOME` for sky130hd, routed to the end, with the settings in `flow/config.mk` and the constraints in `flow/constraint.sdc`. The flow repairs at a slow corner (ss, 100 C, 1.60 V) and a fast one (ff, -40 C, 1.95 V), the Liberty views just outside the supply's 1.71 to 1.89 V, with margins of 0.1 ns for setup and 0.15 ns for hold. The SDC derates cells and nets by 5%, early and late, and clocks the reference at 100 MHz, its falling edge within 0.5 ns for a duty of 45 to 55%, its delayed copy as a clock of its own 1.85 to 4.1 ns later (the doubler's 2.5 ns line of kit delay cells, which spread 0.74 to 1.63 times), the tap at 200 MHz, whose falling edge clocks the second counter, and the feedback at 3.125 ns, its shortest fractional period of 3.75 ns less the divider's 0.625 ns reload lead. The modulus output keeps 0.4 ns after that period for its route and the divider's load flops. Full-adder mapping is off, since the kit's full-adder cells make ripple adders of 0.76 ns a bit at the slow corner, and no pin stands on the right edge, where routed wires stopped short of their met3 pins. The reference, the delayed reference, the tap and the feedback are separate clocks. Every crossing lands on a synchroniser, except the divided feedback, which lands on the two flops that sample it, the slip check's result, which leaves the delayed domain on its rising edge and crosses on one flop, the two tap counts, which the reference domain sums only after their acknowledge has passed its synchroniser, the operating word, its spread step and the mode, which change only while the modulator is held clear, and the doubler into the slip check, which changes only as the loop is released or held. Each crossing keeps a bound of the capturing clock's period (the slip check's result 5.9 ns, the period less the line's longest delay) and no hold check, and reset_n, high, outside and the window comparators are bounded at 5 ns. The script then reads the routed design's worst slacks with one corner's Liberty loaded at a time, and counts the detailed router's markers, the antenna violations and the markers of the flow's KLayout DRC deck on the final GDS. The flow's own `make lvs` fails as installed and is not used.

The flow's figures are listed in the following table (the flow bench of the clean-clone CI run of revision c567177, 9.3 minutes with two threads).

| Figure | Limit | Slow alone | Fast alone |
|---|---|---|---|
| Worst setup slack | at least 0 ns | 0.0222 | 1.3307 |
| Worst hold slack | at least 0 ns | 0.3590 | 0.1411 |
| Router markers, antenna violations, DRC markers | 0 | 0, 0, 0 | |
| Unconstrained endpoints and other gaps of check_setup | | 0 | 0 |
| Slew, capacitance and fanout violations | | 0 | 0 |
| Cell area | | 46221 um2, 40% of the core | |

## 3. Drawn cell

The polyphase network and its four buffers are drawn device by device on the kit's layers by `layout/phases.py` (klayout.db) as the cell `phases`, 87.60 by 114.15 um; `make layout` writes `build/layout/phases.gds`, and `plots/layout_phases.png` (`layout/picture.py`) shows it. Signal flows down. Two input tracks feed the network's three stages. Each stage is a row of four branches, a 5.73 by 7.53 um res_high_po beside its MIM capacitor, every branch the same drawing one 17.2 um column on; branch k takes its capacitor from node k-1 on a bus of four node tracks below the row. Every track spans the full width whichever columns it joins and lies between two vss shields, so each node sees the same load, and every capacitor's drop from its bus has one length. Each row has a dummy capacitor before its first branch and a dummy resistor after its last, tied to vss. Each buffer stands under its output branch as a column of four tiles, one a stage: the coupling capacitor with the stage's 20 kOhm bias resistor folded in four under it, then the inverter as a strip of horizontal fingers, nfet and pfet facing across the gate strap, its gate from the plate above and its drain to the plate below. The buffers stand in a row with one orientation, between met4 shields, each with its supply rails down its sides.

`signoff run signoff/phases.toml` in the clean-clone CI run of revision c567177 found nothing in DRC (the kit's KLayout deck and Magic's full rules), matched in LVS (Magic and netgen), and caught the planted layout fault, one first-stage capacitor drawn on the wrong input, in LVS. It judges the cell alone on its network bench (`benches/network.sp`): the extracted cell (capacitance only) driven from 0.5 V with 0.19 V a side through the followers' 50 ohm, each output on 20 fF.

Drawing the cell changed the buffer. On the first floorplan the extracted chain gave -9.8 to 7.3 deg at ss: its wiring put 8 to 11 fF on each buffer node, where each stage's pole sits near 3.2 GHz. The buffer now has low-threshold nfets, 0.15 um long in stages 2 and 3, short tiled wiring, and its output stage coupled and self-biased as the gain stages (Artoq design failures, section 1.12).

The driver takes its current from the bias block in the quadrature bench, as in the loop. The quadrature figures are listed in the following table, from the clean-clone CI run of revision c567177. "quadrature" is the driver on its tank, fed by the bias block, into the extracted cell (10 mismatch samples at 3.15 and 3.25 GHz); "network" is the cell alone in `signoff/phases.toml`.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| I/Q phase error, extracted | within 3 deg | -1.51 to 1.46 | -1.37 to 2.29 | -1.31 to 0.98 | quadrature |
| Duty cycle, extracted | 47 to 53% | 50.3 to 50.8 | 49.0 to 49.8 | 50.9 to 51.3 | quadrature |
| I/Q phase error of the cell alone, extracted | within 3 deg | -1.05 to 1.53 | -1.78 to 1.46 | -0.80 to 1.53 | network |
| Area, stretch | at most 10000 um2 | 9999 | | | network |

The I/Q stretch row (within 1 deg) is missed at every corner. Threshold mismatch in the buffers sets most of the error, and one attempt, an RC quadrature section between each buffer's third and output stages, brought the schematic to -0.85 to 0.81 (tt), -1.14 to 0.87 (ss) and -0.73 to 0.63 deg (ff) on the earlier ideal 50 uA feed; it is not drawn and not kept (Artoq design failures, section 1.14).

## 4. Results

The datasheet, `doc/datasheet.rst`, gives every figure with its limit, corner, source and run; its table of electrical characteristics, `doc/characteristics.rst`, is written by `make datasheet` (`artoq/datasheet.py`) from the sign-off values of the clean-clone CI run of revision c567177.

Every figure below names the run that made it and is a simulation of the transistor blocks on the kit's models, schematic but for the drawn cell `phases`, which is extracted (capacitance only) wherever a bench holds it, unless it is marked model (the loop model fitted to the blocks at that corner).

The results are listed in the following table. Unless the run column says otherwise, each figure is from the clean-clone CI run of revision c567177 (`make check`, whose `signoff run signoff/pll.toml` runs each bench at each corner): "vco", "quadrature", "ripple" (two copies of the driver and the cell on one tank, one supply rippled through 0.5 ohm, 2 nH and 100 pF of decoupling), "model", "gain", "loop", "logic" and "reset" are those benches. "drift" is `make drift` (figures first written in 1c4bb54) and "pump" is `make pump` (`runs/pump_mismatch.txt`, 1074147), both recorded before this revision's bias repairs, which kept the bias block's levels, and not rerun.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest frequency | at most 3.15 GHz | 2.917 | 2.775 | 3.061 | vco |
| Highest frequency | at least 3.25 GHz | 3.494 | 3.357 | 3.629 | vco |
| Band overlap | at least 1 MHz | 67.9 | 60.7 | 77.7 | vco |
| Local gain of the locking band (own row) | 161.5 to 218.5 MHz/V | 173.5 to 211.9 | 174.7 to 182.6 | 166.4 to 173.3 | vco |
| Band and trim calibrated | | 3, 7 | 1, 12 | 6, 4 | vco |
| Tank amplitude at trim 0 and 15 | brackets 0.45 V | 0.16, 0.67 | 0.02, 0.58 | 0.22, 0.74 | vco |
| Pair's largest \|Vgs\|, \|Vgd\|, \|Vds\| (own row) | at most 1.95 V | 1.522 | 1.458 | 1.588 | vco |
| Varactor gate to well | | 1.181 | 1.142 | 1.185 | vco |
| Off-switch drain-gate voltage | under 1.95 V | 1.48 | 1.41 | 1.51 | vco |
| I/Q phase error (extracted cell) | within 3 deg | -1.51 to 1.46 | -1.37 to 2.29 | -1.31 to 0.98 | quadrature |
| I/Q phase error, stretch (extracted cell) | within 1 deg | missed | missed | missed | quadrature |
| Duty cycle (extracted cell) | 47 to 53% | 50.3 to 50.8 | 49.0 to 49.8 | 50.9 to 51.3 | quadrature |
| Edge shift, 10 mV supply ripple at 10 MHz, stretch (extracted cell) | at most 2 ps | 2.82 | 3.28 | 1.97 | ripple |
| Reference spur (model) | at most -40 dBc | -73.2 | -74.7 | -69.5 | model |
| Bandwidth, worst of three gains (model) | 1.4 to 2.6 MHz | 2.40 | 1.82 | 2.09 | model |
| Phase margin, worst of three gains (model) | at least 55 deg | 61.8 | 62.9 | 59.6 | model |
| Bandwidth of the short bench at three gains (own row, model) | 1.4 to 2.6 MHz | 2.08 to 2.40 | 1.82 to 2.00 | 1.98 to 2.09 | gain |
| Lock voltage after band search (model) | 0.5 to 1.3 V | 0.889 | 0.907 | 0.731 | model |
| Same, searched at the other temperature end (model) | 0.5 to 1.3 V | 0.871, 0.943 | 0.898 | 0.698 | model |
| Integrated jitter, 10 kHz to 50 MHz, estimate (model) | at most 1.5 ps | 0.58 | 0.70 | 0.52 | model |
| Lock from cold start, logic in Icarus (model) | at most 20 us | 12.45 | 12.46 | 13.29 | model |
| Whole loop's largest phase error, last 20 of 50 cycles (extracted cell) | at most 25 ps | 10.99 | 13.67 | 21.40 | loop |
| Oscillator cycles in each feedback cycle, 49 cycles | 32 | 32 | 32 | 32 | loop |
| Correction over the first ten cycles, toward the initial error | at least 100 kHz | 2526 | 2731 | 2561 | loop |
| Closed-loop power (extracted cell) | at most 36 mW (tt) | 29.51 | 23.98 | 38.03 | loop |
| Settling run's largest error, last 20 cycles | at most 25 ps | 1.37 | 6.02 | 1.37 | loop |
| Model against the settling run | at most 20% | 3.01 | 4.73 | 2.72 | loop |
| Logic bench failures | 0 | 0 of 53 cases | | | logic |
| Outputs unknown after reset | 0 | 0 | | | reset |
| Lock voltage drift of a fixed band, -40 to 105 C | within 0.12 V | -44 to +40 mV | -23 to +1 mV | -111 to +93 mV | drift |
| Pump mismatch, 0.5 to 1.3 V, also at 1.71 V | under 2% | 0.03 to 0.44 | -0.06 to 0.45 | 0.08 to 0.55 | pump |

The fractional rows are judged on the model with the modulus sequence of the RTL modulator, run alone in Icarus in the bench's own folder, and the analog parts of fractional mode carried with planned values: the doubler's delay 2.5 ns, the prescaler's and divider's delays 60 and 150 ps, R3 21.2 kOhm and C3 0.3 pF (a 25 MHz pole), and an offset current of 5 uA at a 100 uA pump, copied from the pump's reference. The plan's 40 MHz pole and 9 uA gave 1.62 to 1.70 ps of jitter at ss (Artoq design failures, section 1.16). Their figures are listed in the following table, each from the model bench of the clean-clone CI run of revision c567177.

| Row (model, fractional mode) | Limit | tt | ss | ff |
|---|---|---|---|---|
| Bandwidth at 3.15, 3.2 and 3.25 GHz, worst of three gains | 1.4 to 2.6 MHz | 2.31 to 2.44 | 1.73 to 1.88 | 1.90 to 2.07 |
| Phase margin, the same | at least 55 deg | 58.88 | 59.93 | 56.76 |
| Integrated jitter, 10 kHz to 50 MHz, estimate | at most 1.5 ps | 1.344 | 1.387 | 1.293 |
| Integrated jitter, stretch | at most 1.2 ps | missed | missed | missed |
| Largest fractional spur, four channels | at most -45 dBc | -62.1 | -63.8 | -62.2 |
| Spurs at 100 and 200 MHz, reference duty 45 and 55% | at most -40 dBc | -46.4 | -48.5 | -45.4 |
| Lock voltage: three channels, the spread's low end, searched at the other temperature end | 0.5 to 1.3 V | 0.712 to 0.987 | 0.663 to 1.013 | 0.576 to 1.020 |
| Mean frequency against the word | within 0.1 ppm | 0.0019 | 0.0019 | 0.0019 |
| Spread depth | 4900 to 5100 ppm | 5003.5 | 5003.3 | 5003.4 |
| Spread rate | 30 to 33 kHz | 31.50 | 31.50 | 31.50 |
| Lock from cold start at the three channels, the logic in Icarus | at most 20 us | 12.49 to 13.04 | 12.50 to 12.52 | 12.50 to 13.32 |

The jitter is the device noise of integer mode's sources through the fractional loop (0.93 to 0.95 ps at tt, the pump's 0.68 and the offset current's 0.53 the largest) beside the RTL sequence's quantization noise through the edge-by-edge model, whose fitted charge gains fold it (quantization 0.88 to 0.95 ps, folding up to 0.17 ps at tt; at ss the device noise is 1.09 to 1.12 ps and the quantization 0.75 to 0.81 ps). The RTL's sequence through the linear loop agrees with the one-sided formula within 1% (0.885 against 0.887 ps at 3.15 GHz, tt). The fractional spur is the largest line of the edge model's phase over 2^16 PFD cycles at 3.15, 3.2 and 3.25 GHz and 195 kHz from an integer channel; the reference spurs are the 100 and 200 MHz lines of the oscillator-side control ripple. With the offset the feedback leads the reference by -0.14 to 1.01 ns over the runs, so the largest excursions cross to the other side by up to 0.14 ns, where the fitted charge gains fold the quantization noise. The 100 MHz line sets the reference spur (-45.4 to -48.7 dBc), the 200 MHz one lies at -57.9 to -61.7 dBc. The typical run draws `plots/fractional_noise.png` (its data beside it, bin means over 200 logarithmic bins) with the quantization and folding beside each device source. No window step was needed at any channel of the three corners. `python3 benches/logic/run.py cold --parameters FILE --channel HZ` runs the fractional cold start alone.

The ripple bench's edge shift misses its 2 ps stretch at tt and ss. The buffers' self-bias points follow the rail by 2.4 to 5.0 mV peak, since each settles in a few nanoseconds against the ripple's 100 ns, and each stage's delay follows them: ripple on the driver alone gives 0.09 ps and on the cell alone 2.69 ps at tt, most of it in the last two stages, which swing nearly rail to rail (runs by hand on the ripple bench's deck, before the bias repairs). Each copy's driver takes its current from a bias block on its own rail, so the rippled copy's current follows the ripple as the chip's would; the ideal 50 uA fed before gave 2.78, 3.27 and 1.85 ps.

The model's jitter estimate comes from the oscillator's impulse sensitivity (20 charge kicks in one transient) and `.noise` of the oscillator, pump, filter and bias through the loop's transfer functions. Each typical model run draws `phase_noise.png` with its data beside it, stamped with the revision and the jitter figure; `plots/phase_noise.png` is the one of the CI run of c567177. The pump's share is the largest, 0.41 to 0.61 ps, then the oscillator's, 0.25 to 0.27 ps, the filter's, 0.11 to 0.17 ps, and the bias's, 0.11 to 0.16 ps. The model carries the PFD and pump's charge a second of offset over the pump's current, measured on each side 30 ps late and early: 1.20 and 1.24 at tt, 1.18 and 1.19 at ss, 1.11 and 1.13 at ff (up and down leading), because the PFD ends the leading pulse later than the trailing one. The vctrl node's capacitance comes from a transient charge step with the oscillator running at 0.54, 0.9 and 1.26 V: 0.60, 0.50 and 0.41 pF at tt, within 4% of an AC analysis, so C2 in all is 0.75, 0.65 and 0.56 pF; the model bench prints C2 and the tuning pair at each voltage beside its bandwidth and margin. The model bench's band search at ss picks trim 13, where the oscillator bench picks 12, and at ff band 5, where it picks 6: both sit at a boundary. The drift figure is the largest move of the lock voltage at 0.54, 0.9 and 1.26 V, with band and trim searched at one temperature end and held at the other; ss covers 1.71 and 1.89 V, ff both supplies too.

The whole transistor loop runs in the sign-off at every corner. The loop bench starts it at the corner's preset band, trim and lock voltage, both filter nodes there, with the reference 100 ps early, and runs 0.5 us (80,600 steps of at most 6.25 ps). A 20 ns pilot first predicts the run's minutes, which the bench prints beside the minutes measured, but never skips the run. From the whole run it prints the largest phase error over the last 20 reference cycles, the oscillator cycles counted on the saved tank in each feedback cycle, the mean frequency over the first ten feedback cycles less 3.2 GHz (signed so that a correction toward the initial error is positive; the feedback starts 99.7 ps late, so the oscillator must speed up), the supply power over the last 20 cycles and the mean vctrl over the last 100 ns. That vctrl must lie within 5 mV of the preset, or the preset is stale and the bench fails. In the CI run of c567177 the loop ended 0.18, 1.04 and 1.61 mV from the presets (tt, ss, ff), in 13.0, 12.0 and 13.4 minutes on one core each with the rest of the sign-off beside them, against pilot predictions of 16.1, 14.8 and 21.2 minutes. The largest error in the last 20 cycles is the tail of the loop's overshoot: from the 100 ps start the error swings to -11, -14 and -21 ps near 300 ns and closes again at 0.3 to 0.6 ps a cycle, which at ff leaves 3.6 ps of margin. The presets are bands 3, 1 and 6 with trims 7, 12 and 4, the oscillator bench's calibration at each corner, and lock voltages 0.9271, 0.9459 and 1.0738 V, each the last 100 ns of a 0.5 us run of this work from the earlier preset (ff from a second run, its first estimate having been 22 mV off).

The whole loop also prints its own reference spur, from the 100 MHz component of vctrl over its last 100 ns and the fitted band's gain at the lock voltage: -65.3, -70.0 and -61.2 dBc against the model bench's -73.2, -74.7 and -69.5. The gap is not a part the model leaves out. At 0.5 us the loop is still settling, and its pump delivers -1.16, -0.63 and -1.96 fC a cycle (printed beside the spur, from the filter's zero node rebuilt through R into C1); the 100 MHz ripple grows with that net charge. In runs by hand at tt (schematic, the drawn cell extracted) the model's PFD deck at the same net charges gave the loop's ripple, and at zero net charge the one effect the model leaves out, the tank's second harmonic on vctrl (18 mV peak, locked to the reference), moved the spur by -0.4 dB; the oscillator draws 2.2 nA from vctrl.

The 20 mV pull-in, `make lock CORNER=C`, runs the whole loop for 1.0 us from 20 mV above the preset with the reference 100 ps early and records its figures in `runs/lock_C.txt`; the tt run draws `plots/lock_transient.png`. On revision 77916e6, whose circuits 4e87b2b keeps, it ended at 5.39 ps (tt), 22.05 ps (ss, still closing from the start's overshoot) and 1.59 ps (ff), with power 29.51, 23.98 and 38.03 mW, in 21.9, 20.8 and 22.7 minutes on one core, the three side by side with other runs beside them. `make power` (`runs/power.txt`, revision 4e87b2b) gives each block's share in the locked loop at tt and at ff's models with 1.89 V and 105 C (29.64 and 44.82 mW; the datasheet, section 7). `make cycles CORNER=C` runs the ten transistor cycles from lock with the feedback 50 ps late, which the sign-off no longer runs.

The settling run, the fitted behavioural oscillator and dividers with the transistor PFD, pump, filter and bias, steps the reference by 50 ps beside a still copy of itself, and the response is their difference, as the model's is (`plots/settling.png`, from the CI run of cd23b38). A non-finite cycle in either response is an error.

`make behavioural` closes the transistor PFD, pump, filter and bias on the behavioural oscillator and dividers. The first loop's -14 ps static offset there came from the behavioural feedback edge, which rose in 88 ps against the transistor divider's 39 ps: the PFD's flip-flop delays a slower clock edge by about 0.25 ps for each ps of rise. With a 43 ps edge the offset is -1.7 ps (behavioural oscillator at 190 MHz/V, schematic blocks, tt), and the settling run copies the feedback rise time measured on the transistor pilot.

## 5. Use

The project needs ngspice 45, Icarus Verilog 13, Yosys with `read_slang`, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout, Magic and Netgen, Python 3.11 with the packages in `requirements.txt` (cocotb among them), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.

The tests (the drawn cell's GDS from its script, pytest on the measurements, the model and the RTL, then `signoff run` on each configuration in `signoff/`, the PLL's and the drawn cell's, then the open items):

    make check

CI runs `.ci/run`, which installs the packages, checks the tools and calls `make check`, then prints the CPU time of everything it ran. A clean-clone run of revision c567177 (an empty HOME, beside the shared lock) on the 8-core machine, with nothing else running, took 21.9 minutes and 132.3 CPU minutes (GNU time, user and system). The drawn cell's configuration ended SIGNOFF PASS and the PLL's SIGNOFF OPEN, every row met but the four fractional rows of transistors, which are not built yet and stand in `signoff/pending`; the faults check caught all four planted faults in 2.9 minutes. The PLL's spec check took 17.9 minutes. Its longest bench was the loop bench, 14.4 minutes at ff, then the flow, 9.3 minutes, and the model bench, 7.1 to 7.9 minutes and 7.2 to 8.2 CPU minutes a corner, of which its fractional part took 2.4 to 2.8 CPU minutes against its own budget of 4 and the integer part 4.9 to 5.3, inside the 6 planned for it. The logic bench took 4.5 minutes. Half the CPU sum plus the longest bench is 80.6 minutes, inside the 100 that lets a 2-core machine finish within CI's 120. A second clean-clone run, of 577c528, which changed only the documents and plots after c567177, gave the same figures in 26.0 minutes and 161.8 CPU minutes, with every bench slower on the busier machine (the loop bench 17.8 minutes at ff, the whole loop 15.7 to 16.9), so the same sum came to 98.7 minutes, under 100 with little to spare. A clean-clone run of an earlier revision, 6bbed23, with the same circuits, logic and model, gave the same figures (22.3 minutes, 138.1 CPU minutes) and ended SIGNOFF FAIL only because ten fractional model rows it met still stood in the pending list.

The main job runs the whole transistor loop from 20 mV above the preset for 1.0 us at one corner, records its figures in `runs/lock_CORNER.txt` and, at tt, draws `plots/lock_transient.png`:

    make lock CORNER=tt

Other targets run one bench or record a sweep, as listed in the following table.

| Target | Runs |
|---|---|
| `make layout` | the drawn cell's GDS from `layout/phases.py`, which `make check` builds first |
| `make extracted` | the drawn cell extracted by `signoff extract`, for the runs by hand (`make lock`) |
| `make vco`, `make quadrature`, `make ripple`, `make model`, `make network` | one sign-off bench at the typical corner; `ARTOQ_PLOTS=1` copies the model bench's phase-noise plot to `plots/` |
| `make logic`, `make reset` | the logic bench around the loop model, and the reset test, in Icarus |
| `make flow` | the logic through the stock OpenROAD flow, in `build/flow` |
| `make power` | each block's supply current in the locked loop at tt and at ff's models, 1.89 V and 105 C, recorded in `runs/power.txt` |
| `make datasheet` | `doc/characteristics.rst` from the sign-off values in `build/signoff` |
| `make drift` | the lock voltage of a fixed band from one temperature end to the other, five process and supply cases |
| `make dividers` | the divide-by-2's sensitivity curve at the corners and crossings |
| `make crossings` | each block's shortest bench at the crossings of the corners, recorded in `runs/crossings.txt` |
| `make pump` | the pump's mismatch over the window, recorded in `runs/pump_mismatch.txt` |
| `make plots` | the tuning curves, nine points a band at the oscillator bench's calibration, and the drawn cell's picture |
| `make behavioural` | the loop with the behavioural oscillator and dividers |
| `make cycles CORNER=C` | ten transistor cycles from lock with the feedback 50 ps late |

## 6. Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, the drawn cell's schematic, the top wiring and the behavioural oscillator and dividers |
| `layout/` | the drawn cell's script and its picture's script |
| `rtl/` | the calibration logic, one module a file |
| `flow/` | the logic's flow script, its settings, constraints and timing script |
| `benches/` | ngspice decks and their runners; the model bench's decks and the RTL modulator's bench in `benches/model/`, the cocotb logic bench in `benches/logic/` |
| `artoq/` | the loop model and its fractional loop, the modulator's bit-exact mirror and the runner of the RTL modulator in Icarus, measurements (edges, phase error, duty cycle, spur, jitter, the spur of a phase sequence, the spread's depth and rate), the model and loop benches, the post scripts, the power run, the datasheet generator and the plots |
| `signoff/` | sign-off configurations (the PLL and the drawn cell), the locked limits and the pending list |
| `tests/` | pytest cases, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet and its generated characteristics, adaptation note, design review and design failures |
| `runs/`, `plots/` | recorded results and plots, each made by a committed script |
