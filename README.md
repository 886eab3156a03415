# Artoq

Artoq is a 3.2 GHz four-phase clock PLL on SKY130 at 1.8 V for the transmitter of a 12.8 Gb/s serial link. It delivers I, Q, Ib and Qb to the quarter-rate final multiplexer from a 100 MHz reference. An LC oscillator with a 3-bit bank drives, through two source followers, a passive RC polyphase network and four self-biased buffers, drawn as one cell, `phases`, and the feedback divider, N = 32 in integer mode. The loop still divides with a CML divide-by-2 and a divide-by-16; their replacement, a CML 2/3 prescaler and a multi-modulus divider, is built and judged on its own bench but not yet wired into the loop. A tri-state PFD, a cascoded charge pump and a second-order passive filter close the loop, a bias block holds the oscillator's biases and serves the other blocks, and a peak detector serves the calibration logic, which trims the tail, searches the band and reports lock.

The same loop also runs fractional-N: a reference doubler, a MASH 1-1-1 modulator in the logic that sets the modulus each feedback cycle, the pump at half its current with an offset and a third filter pole place the output anywhere from 3.15 to 3.25 GHz in 11.9 Hz steps, with an optional 0.5% down-spread at 31.5 kHz. Fractional mode is built in the logic and on the model; its other analog parts (doubler, the pump's half-current bit and offset, the third pole and the window comparators) are not built in transistors yet, and the model carries them with planned values.

The quadrature technique is that of "A 3.2-GHz Quadrature Signal Generator Based on a Single-Stage LC VCO in 0.25-um CMOS Process" (Lin, Wang, Chiu, Lu and Chuang), carried to SKY130 as `doc/adaptation.rst` describes.

## 1. Block diagram

```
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
```

Each block is one hand-written SPICE subcircuit in `spice/`, with the reason for each size beside the device; `spice/pll.spice` wires them together. The prescaler is a CML 2/3 cell at 3.2 GHz and the mmd four 2/3 cells with range extension (moduli 8 to 63, 32 in integer mode), which give fb and the 200 MHz tap; the diagram shows the chain they will form, while `spice/pll.spice` still wires `divide2` and `divide16`.

- The blocks, pins and ports, the feedback divider's included: [datasheet, section 2](doc/datasheet.rst#pins).
- The calibration logic's sequence and its place and route: [datasheet, section 4](doc/datasheet.rst#calibration-logic); its registers: [section 5](doc/datasheet.rst#registers); fractional mode's logic: [section 6.1](doc/datasheet.rst#operation).
- The drawn cell `phases`, its drawing and checks: [datasheet, section 8](doc/datasheet.rst#drawn-cell-and-area).

## 2. Results

The results are listed in the following table, each a simulation of the transistor blocks on the kit's models, schematic but for the drawn cell, which is extracted wherever a bench holds it, unless marked model (the loop model fitted to the blocks at that corner), and each made by the sign-off bench that its run column names in the clean-clone CI run of revision c567177, whose feedback divider was still `divide2` and `divide16`, or by `make drift` and `make pump` where the run column says drift or pump. The datasheet, [`doc/datasheet.rst`](doc/datasheet.rst), gives every figure with its limit, corner, source and run.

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

The fractional rows, judged on the model with the RTL modulator's modulus sequence and the planned values of fractional mode's analog parts, are listed in the following table, from the same run.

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

- The whole loop's bench, its presets and pilot, its own reference spur against the model's, and the 20 mV pull-in: [datasheet, section 3.1](doc/datasheet.rst#whole-loop).
- The quadrature and network figures and the ripple bench's explanation: [datasheet, section 3.2](doc/datasheet.rst#quadrature-and-supply-ripple).
- The model's jitter estimate, its fitted charge gains and node capacitance, the settling run and the behavioural loop: [datasheet, section 3.3](doc/datasheet.rst#loop-model); the drift and pump sweeps: [section 3.4](doc/datasheet.rst#sweeps-outside-the-sign-off).
- The fractional jitter and spurs: [datasheet, section 6.3](doc/datasheet.rst#figures); the planned values: [section 6.2](doc/datasheet.rst#planned-values).

## 3. Use

The project needs ngspice 45, Icarus Verilog 13, Yosys with `read_slang`, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout, Magic and Netgen, Python 3.11 with the packages in `requirements.txt` (cocotb among them), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.

The tests (the drawn cell's GDS from its script, pytest on the measurements, the model and the RTL, then `signoff run` on each configuration in `signoff/`, the PLL's and the drawn cell's, then the open items):

    make check

Other targets run one bench or record a sweep, as listed in the following table.

| Target | Runs |
|---|---|
| `make lock CORNER=C` | the main job: the whole transistor loop from 20 mV above the preset for 1.0 us, recorded in `runs/lock_C.txt`; at tt it also draws `plots/lock_transient.png` |
| `make layout` | the drawn cell's GDS from `layout/phases.py`, which `make check` builds first |
| `make extracted` | the drawn cell extracted by `signoff extract`, for the runs by hand (`make lock`) |
| `make vco`, `make quadrature`, `make ripple`, `make model`, `make network` | one sign-off bench at the typical corner; `ARTOQ_PLOTS=1` copies the model bench's phase-noise plot to `plots/` |
| `make divider` | one sign-off bench at the typical corner: the prescaler and mmd driven by the driver, every modulus 8 to 32 at half and full drive |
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
| `make cycles CORNER=C` | ten transistor cycles from lock with the feedback 50 ps late, which the sign-off no longer runs |

CI runs `.ci/run`, which installs the packages, checks the tools, calls `make check` and prints the CPU time of everything it ran. Half its CPU sum plus its longest bench is kept within the 100 minutes that let a 2-core machine finish within CI's 120. The clean-clone runs of revisions c567177 and 577c528 took 21.9 and 26.0 minutes and 132.3 and 161.8 CPU minutes; the longest bench was the loop bench at ff, 14.4 and 17.8 minutes, so half the sum plus the longest bench came to 80.6 and 98.7 minutes. Each run's verdicts and bench times: [datasheet, section 3.5](doc/datasheet.rst#run-times).

## 4. Layout of the project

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
