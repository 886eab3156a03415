* ============================================================================
* buffer.spice  Three coupled self-biased inverters, output inverter
* ============================================================================
* The network delivers about 90 mV, so a single self-biased inverter and an
* output inverter do not reach the rails at the slow corner. Each gain stage
* is coupled and biased at its own trip point, so device offsets do not add
* along the chain. The pull-ups are low-threshold devices, because the
* standard pfet leaves a self-biased inverter with no gain when slow and cold
* at 1.71 V. Device mismatch sets the sizes of the second and third stages,
* whose delay spread dominates the quadrature error.

.subckt buffer in out vdd vss

* First stage, sets the input load
XC1    in     gate1  sky130_fd_pr__cap_mim_m3_1 w=8 l=8                                                           $ 134 fF, 6x the gate
XRF1   gate1  mid1   vss    sky130_fd_pr__res_high_po w=0.35 l=20.7                                              $ 20 kohm
XMN1   mid1   gate1  vss    vss    sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.6 ps=14.6        $ input load 22 fF
XMP1   mid1   gate1  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=1 ad=2.61 as=2.61 pd=18.6 ps=18.6    $ trip point near vdd/2

* Second stage
XC2    mid1   gate2  sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                         $ 206 fF, 5x the gate
XRF2   gate2  mid2   vss    sky130_fd_pr__res_high_po w=0.35 l=20.7                                              $ 20 kohm
XMN2   mid2   gate2  vss    vss    sky130_fd_pr__nfet_01v8 w=16 l=0.25 nf=2 ad=3.48 as=3.48 pd=24.9 ps=24.9       $ long for matching
XMP2   mid2   gate2  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2 ad=3.04 as=3.04 pd=21.9 ps=21.9

* Third stage
XC3    mid2   gate3  sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                         $ 206 fF
XRF3   gate3  mid3   vss    sky130_fd_pr__res_high_po w=0.35 l=20.7                                              $ 20 kohm
XMN3   mid3   gate3  vss    vss    sky130_fd_pr__nfet_01v8 w=16 l=0.25 nf=2 ad=3.48 as=3.48 pd=24.9 ps=24.9       $ as the second
XMP3   mid3   gate3  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2 ad=3.04 as=3.04 pd=21.9 ps=21.9

* Output inverter
XMN4   out    mid3   vss    vss    sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.17 as=2.17 pd=15.9 ps=15.9       $ 20 fF load
XMP4   out    mid3   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=13 l=0.35 nf=2 ad=2.83 as=2.83 pd=20.4 ps=20.4

.ends buffer
