# Artoq

Artoq is a 3.2 GHz four-phase clock PLL on SKY130 at 1.8 V for the transmitter of a 12.8 Gb/s serial link. It delivers I, Q, Ib and Qb to the quarter-rate final multiplexer. One LC oscillator with an all-PMOS cross-coupled pair, three series-capacitor varactor slices and a 3-bit MIM bank drives, through two source followers, a passive three-stage RC polyphase network, whose outputs four AC-coupled self-biased buffers square into 20 fF each. The followers also feed a CML divide-by-2 and a divide-by-16 (TSPC first stage), so N = 32 against a 100 MHz reference. A tri-state PFD, a cascoded charge pump and a second-order passive filter close the loop. The bias block holds vmid and the three varactor biases from a pnp bandgap, independent of the supply, feeds the oscillator's tail from a PTAT branch so the tank's amplitude holds over temperature, feeds the driver from the pump's reference (0.4 vdd over res_high_po), and serves the other blocks from a constant-gm core. The varactor biases and the tail reference's gates sit behind 22 to 27 kHz low-passes that keep the bandgap's noise off the tank; a timer started by en shorts them for the first 0.64 to 1.22 us, after every bias has settled and before the trim. A peak detector serves the calibration logic, which trims the tail, searches the band and reports lock. The polyphase network and its four buffers are drawn as one cell, `phases`, and every sign-off bench simulates it extracted.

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

The logic in `rtl/` (top module `calibration`, one module a file) is clocked by the 100 MHz reference. After reset it enables the bias, starts the oscillator at trim 8 and band 4 with vctrl held at vmid, trims the tail against the peak detector, searches the band by counting both edges of the 200 MHz tap, releases the loop and declares lock after 64 good cycles. Each tap edge has its own counter and its own window synchroniser, so the sum of the two counts can be odd and a count is worth 6.25 MHz over 128 reference cycles. The chosen band is counted once more over 256 cycles (3.125 MHz a count), and the search fails when that count is 16 or more (50 MHz) from 3.2 GHz. A good cycle has no slip (fb/2 sampled on the reference's falling edge) and `outside` low. Lock is lost on the first slip or when `outside` is high in 4 of 16 cycles, and the loss is sticky unless relock is enabled. Every flop of the tap and feedback domains resets asynchronously and is released through a synchroniser of its own domain.

The sequence is given in the following table, in reference cycles of 10 ns.

| Step | Action | Cycles |
|---|---|---|
| Bias | bias enabled, fixed wait | 100 |
| Start | oscillator on at trim 8, band 4, hold on | 50 |
| Trim | successive approximation over 4 bits from 8: each bit from the top is tried set and stays set while `high` is low in at least 4 of the window's last 7 samples, which keeps the highest code at or below the set point | 4 x 30 |
| Band trials | successive approximation over 3 bits, then the neighbour across the target; the smaller error wins, a tie goes to the lower code (20 settling, 128 counting, 6 reading) | 4 x 154 |
| Band check | the chosen band counted over 256 cycles; 16 counts or more sets `search_fail` and parks with hold on | 282 |
| Release | hold off, pump on; `lock_fail` and park after 800 cycles without lock | up to 800 |
| Lock | 64 consecutive good cycles, declared on the edge that registers the 64th and never on one that registers a slip or an outside cycle | 64 |

Release starts 11.68 us after reset, and `lock_fail` comes at 19.68 us at the latest. If the trim ends at 15, that code was tried and found short, so STATUS bit 4 is set, the trim stays at 15 and the sequence goes on, since a dead oscillator is then caught by the count. With the trim overridden, bit 4 is set when `high` is low in the majority of the start step's last 7 cycles.

The ports of `calibration` are listed in the following table.

| Port | Direction | Width | Reset | Meaning |
|---|---|---|---|---|
| reference | in | 1 | | 100 MHz reference clock |
| reset_n | in | 1 | | asynchronous reset, active low, released in each domain through its own synchroniser |
| tap | in | 1 | | 200 MHz tap of divide16, both edges counted |
| feedback | in | 1 | | fb, 100 MHz |
| high | in | 1 | | peak detector, amplitude above the set point |
| outside | in | 1 | | PFD phase window, sampled on the reference's falling edge |
| addr, wdata, write | in | 3, 8, 1 | | register bus |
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

The registers sit on a synchronous bus in the reference domain, as listed in the following table. Writes are taken from the third reference cycle after reset_n rises.

| Address | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0 | CONTROL | 0 start, 1 relock, 2 band override, 3 trim override | 0x00 | start (reads 0) restarts from the bias step and clears the flags |
| 1 | BAND | 2:0 | 4 | write: override value; read: band in use |
| 2 | TRIM | 3:0 | 15 | write: override value; read: trim in use |
| 3 | AMPLITUDE | 1:0 | 2 | set point code |
| 4 | PUMP | 1:0 | 1 | pump code |
| 5 | STATUS | 0 locked, 1 search_fail, 2 lock_fail, 3 lock_lost, 4 amplitude short (the trim ended at 15), 7:5 step | 0x00 | steps: 0 bias, 1 start, 2 trim, 3 search, 4 release, 5 locked, 6 lost, 7 parked |
| 6 | COUNT | 7:0 | 0x00 | signed error of the last window, saturating at -128 and +127: count less 512 after a trial, count less 1024 after the check; a start clears it |
| 7 | ID | 7:0 | 0x32 | constant |

`flow/run.py` (`make flow`, and the sign-off's bench `flow`) takes `rtl/` through the stock OpenROAD flow under `$FLOW_HOME` for sky130hd, routed to the end, with the settings in `flow/config.mk` and the constraints in `flow/constraint.sdc`. The flow repairs at a slow corner (ss, 100 C, 1.60 V) and a fast one (ff, -40 C, 1.95 V), the Liberty views just outside the supply's 1.71 to 1.89 V, with margins of 0.1 ns for setup and 0.15 ns for hold. The SDC derates cells and nets by 5%, early and late, and clocks the reference and the feedback at 100 MHz and the tap at 200 MHz, whose falling edge clocks the second counter. The three clocks are asynchronous to each other. Every crossing lands on a synchroniser, except the two tap counts, which the reference domain sums only after their acknowledge has passed its synchroniser. Each crossing keeps a bound of the capturing clock's period and no hold check, and reset_n, high and outside are bounded at 5 ns. The script then reads the routed design's worst slacks with one corner's Liberty loaded at a time, and counts the detailed router's markers, the antenna violations and the markers of the flow's KLayout DRC deck on the final GDS. The flow's own `make lvs` fails as installed and is not used.

The flow's figures are listed in the following table (`signoff sim signoff/pll.toml flow` on this revision, 11.6 minutes and 16.2 CPU minutes with two threads, other runs beside it).

| Figure | Limit | Slow alone | Fast alone |
|---|---|---|---|
| Worst setup slack | at least 0 ns | 0.2457 | 3.2975 |
| Worst hold slack | at least 0 ns | 0.4074 | 0.1558 |
| Router markers, antenna violations, DRC markers | 0 | 0, 0, 0 | |
| Unconstrained endpoints and other gaps of check_setup | | 0 | 0 |
| Slew, capacitance and fanout violations | | 0 | 0 |
| Cell area | | 10928 um2, 43% of the core | |

## 3. Drawn cell

The polyphase network and its four buffers are drawn device by device on the kit's layers by `layout/phases.py` (klayout.db) as the cell `phases`, 87.60 by 114.15 um; `make layout` writes `build/layout/phases.gds`, and `plots/layout_phases.png` (`layout/picture.py`) shows it. Signal flows down. Two input tracks feed the network's three stages. Each stage is a row of four branches, a 5.73 by 7.53 um res_high_po beside its MIM capacitor, every branch the same drawing one 17.2 um column on; branch k takes its capacitor from node k-1 on a bus of four node tracks below the row. Every track spans the full width whichever columns it joins and lies between two vss shields, so each node sees the same load, and every capacitor's drop from its bus has one length. Each row has a dummy capacitor before its first branch and a dummy resistor after its last, tied to vss. Each buffer stands under its output branch as a column of four tiles, one a stage: the coupling capacitor with the stage's 20 kOhm bias resistor folded in four under it, then the inverter as a strip of horizontal fingers, nfet and pfet facing across the gate strap, its gate from the plate above and its drain to the plate below. The buffers stand in a row with one orientation, between met4 shields, each with its supply rails down its sides.

`signoff run signoff/phases.toml` on this revision found nothing in DRC (the kit's KLayout deck and Magic's full rules), matched in LVS (Magic and netgen), and caught the planted layout fault, one first-stage capacitor drawn on the wrong input, in LVS. It judges the cell alone on its network bench (`benches/network.sp`): the extracted cell (capacitance only) driven from 0.5 V with 0.19 V a side through the followers' 50 ohm, each output on 20 fF.

Drawing the cell changed the buffer. On the first floorplan the extracted chain gave -9.8 to 7.3 deg at ss: its wiring put 8 to 11 fF on each buffer node, where each stage's pole sits near 3.2 GHz. The buffer now has low-threshold nfets, 0.15 um long in stages 2 and 3, short tiled wiring, and its output stage coupled and self-biased as the gain stages (Artoq design failures, section 1.12).

The quadrature figures are listed in the following table, schematic and extracted side by side. "quadrature" is `signoff sim signoff/pll.toml quadrature --corner C`, with `--schematic` for the schematic lines (the driver on its tank and the cell, 10 mismatch samples at 3.15 and 3.25 GHz); "network" is `signoff run signoff/phases.toml`.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| I/Q phase error, schematic | within 3 deg | -1.56 to 1.30 | -1.86 to 1.74 | -1.25 to 1.30 | quadrature |
| I/Q phase error, extracted | within 3 deg | -1.57 to 1.24 | -2.15 to 2.11 | -1.15 to 1.14 | quadrature |
| Duty cycle, schematic | 47 to 53% | 51.7 to 52.1 | 51.2 to 51.7 | 51.8 to 52.1 | quadrature |
| Duty cycle, extracted | 47 to 53% | 50.3 to 50.8 | 49.2 to 49.8 | 50.8 to 51.2 | quadrature |
| I/Q phase error of the cell alone, extracted | within 3 deg | -1.05 to 1.53 | -1.78 to 1.46 | -0.80 to 1.53 | network |
| Area, stretch | at most 10000 um2 | 9999 | | | network |

The I/Q stretch row (within 1 deg) is missed at every corner, schematic and extracted. Threshold mismatch in the buffers sets most of the error, and one attempt, an RC quadrature section between each buffer's third and output stages, brought the schematic to -0.85 to 0.81 (tt), -1.14 to 0.87 (ss) and -0.73 to 0.63 deg (ff); it is not drawn and not kept (Artoq design failures, section 1.14).

## 4. Results

The datasheet, `doc/datasheet.rst`, gives every figure with its limit, corner, source and run; its table of electrical characteristics, `doc/characteristics.rst`, is written by `make datasheet` (`artoq/datasheet.py`) from the sign-off values of the clean-clone CI run of revision 815fd09.

Every figure below names the run that made it and is a simulation of the transistor blocks on the kit's models, schematic but for the drawn cell `phases`, which is extracted (capacitance only) wherever a bench holds it, unless it is marked model (the loop model fitted to the blocks at that corner).

The results are listed in the following table. "vco" and "quadrature" are `signoff sim signoff/pll.toml BENCH --corner C` at each corner (the quadrature bench with its 10 mismatch samples at 3.15 and 3.25 GHz), "model" is `signoff sim signoff/pll.toml model --corner C` on this revision (6.6 to 7.1 minutes and 10.5 to 11.6 CPU minutes a corner, with other runs beside it), "ripple" is `signoff sim signoff/pll.toml ripple --corner C` (two copies of the driver and the cell on one tank, one supply rippled through 0.5 ohm, 2 nH and 100 pF of decoupling), "loop" is `signoff sim signoff/pll.toml loop --corner tt`, "logic" and "reset" are `make logic` and `make reset`, "drift" is `make drift` with the bias block's own tail, and "pump" is `make pump` (`runs/pump_mismatch.txt`).

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest frequency | at most 3.15 GHz | 2.918 | 2.775 | 3.062 | vco |
| Highest frequency | at least 3.25 GHz | 3.495 | 3.358 | 3.630 | vco |
| Band overlap | at least 1 MHz | 67.9 | 60.9 | 77.5 | vco |
| Local gain of the locking band (own row) | 161.5 to 218.5 MHz/V | 173.0 to 214.8 | 174.4 to 182.0 | 167.6 to 173.3 | vco |
| Band and trim calibrated | | 3, 7 | 1, 12 | 6, 4 | vco |
| Tank amplitude at trim 0 and 15 | brackets 0.45 V | 0.16, 0.67 | 0.02, 0.58 | 0.22, 0.74 | vco |
| Off-switch drain-gate voltage | under 1.95 V | 1.48 | 1.41 | 1.51 | vco |
| I/Q phase error (extracted cell) | within 3 deg | -1.57 to 1.24 | -2.15 to 2.11 | -1.15 to 1.14 | quadrature |
| I/Q phase error, stretch (extracted cell) | within 1 deg | missed | missed | missed | quadrature |
| Duty cycle (extracted cell) | 47 to 53% | 50.3 to 50.8 | 49.2 to 49.8 | 50.8 to 51.2 | quadrature |
| Edge shift, 10 mV supply ripple at 10 MHz, stretch (extracted cell) | at most 2 ps | 2.78 | 3.27 | 1.85 | ripple |
| Reference spur (model) | at most -40 dBc | -73.2 | -74.7 | -69.5 | model |
| Bandwidth, worst of three gains (model) | 1.4 to 2.6 MHz | 2.42 | 1.84 | 2.10 | model |
| Phase margin, worst of three gains (model) | at least 55 deg | 61.7 | 62.6 | 59.4 | model |
| Lock voltage after band search (model) | 0.5 to 1.3 V | 0.889 | 0.909 | 0.729 | model |
| Same, searched at the other temperature end (model) | 0.5 to 1.3 V | 0.871, 0.946 | 0.900 | 0.696 | model |
| Integrated jitter, 10 kHz to 50 MHz, estimate (model) | at most 1.5 ps | 0.57 | 0.70 | 0.51 | model |
| Lock from cold start, logic in Icarus (model) | at most 20 us | 12.47 | 12.81 | 13.03 | model |
| Logic bench failures | 0 | 0 of 33 cases | | | logic |
| Outputs unknown after reset | 0 | 0 | | | reset |
| Closed-loop power, ten transistor cycles (extracted cell) | at most 36 mW | 29.81 | | | loop |
| Lock voltage drift of a fixed band, -40 to 105 C | within 0.12 V | -44 to +40 mV | -23 to +1 mV | -111 to +93 mV | drift |
| Pump mismatch, 0.5 to 1.3 V, also at 1.71 V | under 2% | 0.03 to 0.44 | -0.06 to 0.45 | 0.08 to 0.55 | pump |

The ripple bench's edge shift misses its 2 ps stretch at tt and ss. The buffers' self-bias points follow the rail by 2.4 to 5.0 mV peak, since each settles in a few nanoseconds against the ripple's 100 ns, and each stage's delay follows them: ripple on the driver alone gives 0.09 ps and on the cell alone 2.69 ps at tt, most of it in the last two stages, which swing nearly rail to rail (runs by hand on the ripple bench's deck).

The model's jitter estimate comes from the oscillator's impulse sensitivity (20 charge kicks in one transient) and `.noise` of the oscillator, pump, filter and bias through the loop's transfer functions (`plots/phase_noise.png`, tt); the pump's share is the largest, 0.41 to 0.60 ps, and the oscillator's and the bias's are 0.24 to 0.27 and 0.11 to 0.16 ps. The model carries the PFD and pump's charge a second of offset over the pump's current, measured on each side 30 ps late and early: 1.21 and 1.25 at tt, 1.20 and 1.20 at ss, 1.12 and 1.14 at ff (up and down leading), because the PFD ends the leading pulse later than the trailing one. The model bench's band search at ss picks trim 13, where the oscillator bench picks 12 (the amplitude at 13 sits within a millivolt of the set point). The drift figure is the largest move of the lock voltage at 0.54, 0.9 and 1.26 V, with band and trim searched at one temperature end and held at the other; ss covers 1.71 and 1.89 V, ff both supplies too.

The whole transistor loop does not fit its time. A 1.0 us run needs 40.6 (tt) and 45.3 (ff) minutes on one core, and 1.5 us at ss 58.9 minutes (three corners side by side, other runs beside them), over the 30-minute limit: every step is held at 6.25 ps, which keeps the trapezoidal rule's frequency error to 0.13%, no sound ngspice setting tried was faster, and the loop needs 0.8 to 1.0 us to come within 25 ps (Artoq design failures, sections 1.11 and 1.14). The loop bench therefore skips it, and its two lock rows stand open, out of reach. Runs by hand (`python3 -m artoq.loopbench CORNER whole`, schematic blocks with the drawn cell extracted, revision 4d38559), from 20 mV above the lock voltage with the reference 100 ps early, gave lock errors of 4.37 ps at tt (`make lock`, `plots/lock_transient.png`), 3.06 ps at ss after 1.5 us (19.29 ps at 1.0 us) and 4.70 ps at ff, drew 29.80, 25.83 and 35.87 mW, and settled at 0.9260, 0.9463 and 0.7565 V. The loop bench's presets are 0.9261, 0.9437 and 0.7572 V with bands 3, 1 and 5 and trims 7, 12 and 4, from the earlier whole runs. The closed-loop power row is taken from the loop bench's ten transistor cycles, the whole loop started in lock: 29.805 mW at tt. `make power` (`runs/power.txt`) gives each block's share in the locked loop at tt (the datasheet, section 6). The ten transistor cycles and the settling run stand in for the whole loop at each corner. At tt the loop bench (`signoff sim signoff/pll.toml loop --corner tt` on this revision, the drawn cell extracted) counted 32 oscillator cycles in each of the ten transistor cycles, and the frequency rose from 3.1993 to 3.2009 GHz over them, a correction of 1535.5 kHz. Its settling run, the fitted behavioural oscillator and dividers with the transistor PFD, pump, filter and bias, steps the reference by 50 ps beside a still copy of itself, and the response is their difference, as the model's is; it settled to 1.34 ps (its static offset) and the model stayed within 3.1% of the step (`plots/settling.png`, from that run). Settling runs by hand on the fitted blocks of the last sign-off run (before the bias filters), with the model's charge gains, gave 3.3, 11.8 and 2.9% and 1.3, 5.7 and 5.2 ps at tt, ss and ff. ss and ff of the loop bench on this revision run in CI only.

`make behavioural` closes the transistor PFD, pump, filter and bias on the behavioural oscillator and dividers. The first loop's -14 ps static offset there came from the behavioural feedback edge, which rose in 88 ps against the transistor divider's 39 ps: the PFD's flip-flop delays a slower clock edge by about 0.25 ps for each ps of rise. With a 43 ps edge the offset is -1.7 ps (behavioural oscillator at 190 MHz/V, schematic blocks, tt), and the settling run copies the feedback rise time measured on the transistor pilot.

## 5. Use

The project needs ngspice 45, Icarus Verilog 13, Yosys with `read_slang`, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout, Magic and Netgen, Python 3.11 with the packages in `requirements.txt` (cocotb among them), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.

The tests (the drawn cell's GDS from its script, pytest on the measurements, the model and the RTL, then `signoff run` on each configuration in `signoff/`, the PLL's and the drawn cell's, then the open items):

    make check

CI runs `.ci/run`, which installs the packages, checks the tools and calls `make check`, then prints the CPU time of everything it ran. A clean-clone run of revision 815fd09 (an empty HOME) on the 8-core machine took 34 minutes and 199 CPU minutes (its `times` line), with another session's runs beside it. The drawn cell's configuration ended SIGNOFF PASS (its network bench about a minute, its fault caught in LVS) and the PLL's SIGNOFF OPEN with only the two whole-loop rows open, both listed in `signoff/pending`. The PLL's spec check took 25 minutes: the loop bench 21 minutes at tt, 20 at ss and 17 at ff (its settling runs 9.1 to 9.8 minutes, its ten cycles 4.2 to 7.4), the model bench 10 minutes a corner, the flow 10.9 minutes; the faults check caught all three planted faults in 8.4 minutes. It gave, besides the figures above, 32 counts in each of the ten cycles at every corner, corrections of 1535.5, 1623.5 and 4894.8 kHz, settle errors of 1.34, 6.01 and 5.30 ps, the model within 3.1, 4.9 and 4.8% of the settling run (tt, ss, ff), 29.805 mW of closed-loop power at tt, and the flow's 0.2457 ns setup and 0.1558 ns hold slack with no violation. Half the CPU sum plus the longest bench is about 120 minutes, over its 100-minute budget, and stands open in `signoff/pending`; the flow added about 8 of them.

The main job runs the whole transistor loop at the typical corner from its preset, whatever its length, and draws `plots/lock_transient.png`:

    make lock

Other targets run one bench or record a sweep, as listed in the following table.

| Target | Runs |
|---|---|
| `make layout` | the drawn cell's GDS from `layout/phases.py`, which `make check` builds first |
| `make extracted` | the drawn cell extracted by `signoff extract`, for the runs by hand (`make lock`) |
| `make vco`, `make quadrature`, `make ripple`, `make model`, `make network` | one sign-off bench at the typical corner |
| `make logic`, `make reset` | the logic bench around the loop model, and the reset test, in Icarus |
| `make flow` | the logic through the stock OpenROAD flow, in `build/flow` |
| `make power` | each block's supply current in the locked loop at tt, recorded in `runs/power.txt` |
| `make datasheet` | `doc/characteristics.rst` from the sign-off values in `build/signoff` |
| `make drift` | the lock voltage of a fixed band from one temperature end to the other, five process and supply cases |
| `make dividers` | the divide-by-2's sensitivity curve at the corners and crossings |
| `make crossings` | each block's shortest bench at the crossings of the corners, recorded in `runs/crossings.txt` |
| `make pump` | the pump's mismatch over the window, recorded in `runs/pump_mismatch.txt` |
| `make plots` | the tuning curves, nine points a band at the oscillator bench's calibration, and the drawn cell's picture |
| `make behavioural` | the loop with the behavioural oscillator and dividers |

## 6. Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, the drawn cell's schematic, the top wiring and the behavioural oscillator and dividers |
| `layout/` | the drawn cell's script and its picture's script |
| `rtl/` | the calibration logic, one module a file |
| `flow/` | the logic's flow script, its settings, constraints and timing script |
| `benches/` | ngspice decks and their runners; the model bench's decks in `benches/model/`, the cocotb logic bench in `benches/logic/` |
| `artoq/` | the loop model, measurements (edges, phase error, duty cycle, spur, jitter), the model and loop benches, the post scripts, the power run, the datasheet generator and the plots |
| `signoff/` | sign-off configurations (the PLL and the drawn cell), the locked limits and the pending list |
| `tests/` | pytest cases, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet and its generated characteristics, adaptation note, design review and design failures |
| `runs/`, `plots/` | recorded results and plots, each made by a committed script |
