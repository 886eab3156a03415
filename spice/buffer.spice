* ============================================================================
* buffer.spice  Four coupled self-biased inverters, the last the output
* ============================================================================
* The network delivers 60 to 90 mV, so a single self-biased inverter and an
* output inverter do not reach the rails at the slow corner. Every stage,
* the output one too, is coupled and biased at its own trip point, so no
* device offset sits between a stage's bias and the next one's threshold
* and the output's duty holds near 50% without trimming. All devices are
* low-threshold: the standard pfet leaves a self-biased inverter with no
* gain when slow and cold at 1.71 V, and the standard nfet leaves the chain
* too slow when slow and hot once the drawn wiring loads it. Each stage's
* pole sits near 3.2 GHz at the slow corner, so a gm mismatch turns into
* phase; the drawn wiring adds about 5 fF a node, which the short nfets
* (0.15 um) pay for.

.subckt buffer in out vdd vss

* First stage, sets the input load
XC1    in     gate1  sky130_fd_pr__cap_mim_m3_1 w=8 l=8                                                           $ 134 fF, 6x the gate
XRF1   gate1  mid1   vss    sky130_fd_pr__res_high_po w=0.35 l=20.7                                              $ 20 kohm
XMN1   mid1   gate1  vss    vss    sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.6 ps=14.6    $ input load 22 fF
XMP1   mid1   gate1  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=1 ad=2.61 as=2.61 pd=18.6 ps=18.6    $ trip point near vdd/2

* Second stage
XC2    mid1   gate2  sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                         $ 206 fF, 5x the gate
XRF2   gate2  mid2   vss    sky130_fd_pr__res_high_po w=0.35 l=20.7                                              $ 20 kohm
XMN2   mid2   gate2  vss    vss    sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.9 ps=24.9   $ wide for matching
XMP2   mid2   gate2  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2 ad=3.04 as=3.04 pd=21.9 ps=21.9

* Third stage
XC3    mid2   gate3  sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                         $ 206 fF
XRF3   gate3  mid3   vss    sky130_fd_pr__res_high_po w=0.35 l=20.7                                              $ 20 kohm
XMN3   mid3   gate3  vss    vss    sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.9 ps=24.9   $ as the second
XMP3   mid3   gate3  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2 ad=3.04 as=3.04 pd=21.9 ps=21.9

* Output stage, coupled as the others
XC4    mid3   gate4  sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                         $ 206 fF
XRF4   gate4  out    vss    sky130_fd_pr__res_high_po w=0.35 l=20.7                                              $ 20 kohm
XMN4   out    gate4  vss    vss    sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9    $ 20 fF load
XMP4   out    gate4  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=3.48 as=3.48 pd=24.9 ps=24.9   $ twice the nfet: duty near 50%

.ends buffer
