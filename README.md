# Artoq

Artoq is a 3.2 GHz four-phase clock PLL on SKY130 at 1.8 V for the transmitter of a 12.8 Gb/s serial link. It delivers I, Q, Ib and Qb to the quarter-rate final multiplexer. One LC oscillator with an all-PMOS cross-coupled pair, three series-capacitor varactor slices and a 3-bit MIM bank drives, through two source followers, a passive three-stage RC polyphase network, whose outputs four AC-coupled self-biased buffers square into 20 fF each. The followers also feed a CML divide-by-2 and a divide-by-16 (TSPC first stage), so N = 32 against a 100 MHz reference. A tri-state PFD, a cascoded charge pump and a second-order passive filter close the loop. The bias block holds vmid and the three varactor biases from a pnp bandgap, independent of the supply, feeds the oscillator's tail from a PTAT branch so the tank's amplitude holds over temperature, and serves the other blocks from a constant-gm core. A peak detector serves the calibration logic, which trims the tail, searches the band and reports lock.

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
                       polyphase        peakdetector --> high
                           |
                  4 x buffer --> I, Q, Ib, Qb (20 fF each)
```

Each block is one hand-written SPICE subcircuit in `spice/`, with the reason for each size beside the device. `spice/pll.spice` wires them together and is included by the decks.

## 2. Calibration logic

The logic in `rtl/` (top module `calibration`, one module a file) is clocked by the 100 MHz reference. After reset it enables the bias, starts the oscillator at trim 15 and band 4 with vctrl held at vmid, trims the tail against the peak detector, searches the band by counting both edges of the 200 MHz tap, releases the loop and declares lock after 64 good cycles. Each tap edge has its own counter and its own window synchroniser, so the sum of the two counts can be odd and a count is worth 6.25 MHz over 128 reference cycles. The chosen band is counted once more over 256 cycles (3.125 MHz a count), and the search fails when that count is 16 or more (50 MHz) from 3.2 GHz. A good cycle has no slip (fb/2 sampled on the reference's falling edge) and `outside` low. Lock is lost on the first slip or when `outside` is high in 4 of 16 cycles, and the loss is sticky unless relock is enabled. Every flop of the tap and feedback domains resets asynchronously and is released through a synchroniser of its own domain.

The sequence is given in the following table, in reference cycles of 10 ns.

| Step | Action | Cycles |
|---|---|---|
| Bias | bias enabled, fixed wait | 100 |
| Start | oscillator on at trim 15, band 4, hold on | 50 |
| Trim | successive approximation over 4 bits: from 15, each bit from the top is cleared and stays cleared while `high` holds after 0.3 us | 4 x 30 |
| Band trials | successive approximation over 3 bits, then the neighbour across the target; the smaller error wins, a tie goes to the lower code (20 settling, 128 counting, 6 reading) | 4 x 154 |
| Band check | the chosen band counted over 256 cycles; 16 counts or more sets `search_fail` and parks with hold on | 282 |
| Release | hold off, pump on; `lock_fail` and park after 800 cycles without lock | up to 800 |
| Lock | 64 consecutive good cycles | 64 |

Release starts 11.68 us after reset, and `lock_fail` comes at 19.68 us at the latest. If `high` is still low at trim 15, STATUS bit 4 is set, the trim stays at 15 and the sequence goes on, since a dead oscillator is then caught by the count.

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
| oscillator_enable | out | 1 | 0 | oscillator on, from the start step |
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
| 5 | STATUS | 0 locked, 1 search_fail, 2 lock_fail, 3 lock_lost, 4 amplitude short, 7:5 step | 0x00 | steps: 0 bias, 1 start, 2 trim, 3 search, 4 release, 5 locked, 6 lost, 7 parked |
| 6 | COUNT | 7:0 | 0x00 | signed error of the last window, saturating at -128 and +127: count less 512 after a trial, count less 1024 after the check |
| 7 | ID | 7:0 | 0x32 | constant |

## 3. Results

The figures below are schematic simulations of the transistor blocks on the kit's models, each named by the run that made it. The loop model, the calibration logic and the layout are not built yet, and their rows stand open in `signoff/pending`.

The results are listed in the following table. "loop" is the loop bench in the `.ci/run` of a clean clone of this project on an 8-core machine; "vco" and "quadrature" are `signoff sim signoff/pll.toml BENCH --corner C` at each corner (the quadrature bench with its 10 mismatch samples at 3.15 and 3.25 GHz), "pump" is `make pump` (`runs/pump_mismatch.txt`).

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest frequency | at most 3.15 GHz | 2.918 | 2.775 | 3.059 | vco |
| Highest frequency | at least 3.25 GHz | 3.472 | 3.336 | 3.603 | vco |
| Band overlap | at least 1 MHz | 56.2 | 51.6 | 61.9 | vco |
| Local gain of the locking band (own row) | 127.5 to 172.5 MHz/V | 153.7 to 171.2 | 120.9 to 175.2, missed | 137.1 to 144.9 | vco |
| Tank amplitude at trim 0 and 15 | brackets 0.45 V | 0.18, 0.69 | 0.01, 0.56 | 0.30, 0.86 | vco |
| Off-switch drain-gate voltage | under 1.95 V | 1.49 | 1.38 | 1.65 | vco |
| I/Q phase error | within 3 deg | -1.70 to 1.43 | -2.56 to 2.20 | -1.28 to 1.13 | quadrature |
| I/Q phase error, stretch | within 1 deg | missed | missed | missed | quadrature |
| Duty cycle | 47 to 53% | 50.5 to 51.3 | 48.7 to 50.3 | 50.0 to 50.5 | quadrature |
| Lock, last 20 cycles | at most 25 ps | 2.85 | not run | not run | loop |
| Static phase offset | 10 ps budget | -1.64 | not run | not run | loop |
| Power, closed loop | at most 36 mW | 26.5 | not run | not run | loop |
| Pump mismatch, 0.5 to 1.3 V, also at 1.71 V | under 2% | 0.03 to 0.44 | -0.06 to 0.45 | 0.08 to 0.55 | pump |
| Whole-loop run time, one core | 25 min budget | 21.8; 25.2 with other work on the machine | | | loop |

`make behavioural` closes the same PFD, pump, filter and bias on the behavioural oscillator (150 MHz/V, 0.5 pF on vctrl) and dividers at the typical corner: from 20 mV off lock and the reference 100 ps early it settles to 14.8 ps of largest error over its last 20 cycles, with a static offset of -14.3 ps that the transistor loop does not show (schematic blocks, behavioural oscillator and dividers).

The loop bench runs the whole transistor loop from band 3 and trim 7, with vctrl 20 mV above its 0.970 V lock voltage and the reference 100 ps early, for 1.0 us. The lock transient of that run is in `plots/lock_transient.png` (it locked at 0.9696 V) and the tuning curves in `plots/tuning_curves.png`. The reference spur, bandwidth, phase margin, control window, jitter and lock time are rows of the loop model, which is not built yet.

## 4. Use

The project needs ngspice 45, Icarus Verilog 13, Yosys with `read_slang`, Python 3.11 with the packages in `requirements.txt` (cocotb among them), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.

The tests (pytest on the measurements, the model and the RTL, then `signoff run` on each configuration in `signoff/`, then the open items):

    make check

CI runs `.ci/run`, which installs the packages, checks the tools and calls `make check`, then prints the CPU time of everything it ran.

The main job runs the whole transistor loop at the typical corner from its preset, whatever its length, and draws `plots/lock_transient.png`:

    make lock

Other targets run one bench or record a sweep, as listed in the following table.

| Target | Runs |
|---|---|
| `make vco`, `make quadrature`, `make model` | one sign-off bench at the typical corner |
| `make logic`, `make reset` | the logic bench around the loop model, and the reset test, in Icarus |
| `make drift` | the lock voltage of a fixed band from one temperature end to the other, five process and supply cases |
| `make dividers` | the divide-by-2's sensitivity curve at the corners and crossings |
| `make crossings` | each block's shortest bench at the crossings of the corners, recorded in `runs/crossings.txt` |
| `make pump` | the pump's mismatch over the window, recorded in `runs/pump_mismatch.txt` |
| `make plots` | the tuning curves, nine points a band at the oscillator bench's calibration |
| `make behavioural` | the loop with the behavioural oscillator and dividers |

## 5. Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, the top wiring and the behavioural oscillator and dividers |
| `rtl/` | the calibration logic, one module a file |
| `benches/` | ngspice decks and their runners; the model bench's decks in `benches/model/`, the cocotb logic bench in `benches/logic/` |
| `artoq/` | the loop model, measurements (edges, phase error, duty cycle, spur, jitter), the model and loop benches and the plots |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | adaptation note, design review and design failures |
| `runs/`, `plots/` | recorded results and plots, each made by a committed script |
