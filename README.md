# Artoq

Artoq is a 3.2 GHz four-phase clock PLL on SKY130 at 1.8 V for the transmitter of a 12.8 Gb/s serial link. It delivers I, Q, Ib and Qb to the quarter-rate final multiplexer. One LC oscillator with an all-PMOS cross-coupled pair, three series-capacitor varactor slices and a 3-bit MIM bank drives, through two source followers, a passive three-stage RC polyphase network, whose outputs four AC-coupled self-biased buffers square into 20 fF each. The followers also feed a CML divide-by-2 and a divide-by-16 (TSPC first stage), so N = 32 against a 100 MHz reference. A tri-state PFD, a cascoded charge pump and a second-order passive filter close the loop. A constant-gm bias and a peak detector serve the calibration logic.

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

## 2. Results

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

## 3. Use

The project needs ngspice 45, Python 3.11 with the packages in `requirements.txt`, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.

The main job runs the whole transistor loop at the typical corner and writes `plots/lock_transient.png`:

    make lock

The tests (pytest on the measurements, then `signoff run` on each configuration in `signoff/`, then the open items):

    make check

CI runs `.ci/run`, which installs the packages and calls `make check`. On a clean clone on an 8-core machine it took 23 minutes, most of it the whole-loop run (21.8 minutes on one core) beside the other benches. A second clean-clone run, with other simulations on the machine, took 27 minutes, its whole-loop run 25.2 minutes, with the same figures.

Other targets: `make vco` and `make quadrature` run one sign-off bench at the typical corner, `make pump` records the pump's mismatch over the window in `runs/pump_mismatch.txt`, `make plots` redraws the tuning curves, and `make behavioural` runs the loop with the behavioural oscillator and dividers (`spice/behavioural/`).

## 4. Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, the top wiring and the behavioural oscillator and dividers |
| `benches/` | ngspice decks and their runners |
| `artoq/` | measurements (edges, phase error, duty cycle), the loop bench and the plots |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases, with their inputs in `tests/cases/` |
| `doc/` | adaptation note, design review and design failures |
| `runs/`, `plots/` | recorded results and plots, each made by a committed script |
