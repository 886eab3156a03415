* ============================================================================
* driver.spice  Tank source followers with replica-biased gates
* ============================================================================
* The followers are NMOS. A PMOS follower with its source near 0.85 V needs
* its gate near 0.1 V, where it runs at low overdrive with about 100 fF on the
* tank and half this swing. The sources sit near 0.5 V instead. Each follower
* is narrow, so it runs velocity-saturated and its load current makes little
* common-mode second harmonic, which would pass the network and skew the
* buffers' edges.

.subckt driver tank_p tank_n out_p out_n ibias vdd vss

* Current mirrors
XMD    ibias  ibias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=4.35 as=4.35 pd=30.9 ps=30.9    $ unit, 50 uA
XMM    nbias  ibias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=4.35 as=4.35 pd=30.9 ps=30.9    $ unit
XMR    bias   ibias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=7.25 as=7.25 pd=51.4 ps=51.4    $ 2 units, 100 uA
XMND   nbias  nbias  vss    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ unit
XMSP   out_p  nbias  vss    vss    sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=60 ad=35.4 as=35.4 pd=262 ps=262      $ 60 units, 3.0 mA
XMSN   out_n  nbias  vss    vss    sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=60 ad=35.4 as=35.4 pd=262 ps=262      $ 60 units, 3.0 mA

* Followers and their replica
XMFP   vdd    gate_p out_p  vss    sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=30 ad=4.5 as=4.5 pd=40 ps=40       $ 30 fingers, 100 uA each
XMFN   vdd    gate_n out_n  vss    sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=30 ad=4.5 as=4.5 pd=40 ps=40       $ 30 fingers, 100 uA each
XMFR   bias   bias   src    vss    sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ one finger at 100 uA
XRS    src    vss    vss    sky130_fd_pr__res_high_po w=1 l=18.81                                             $ 6.5 kohm, sources near 0.5 V

* Coupling and gate bias
XCP    tank_p gate_p sky130_fd_pr__cap_mim_m3_1 w=6 l=6                                                        $ 75 fF, gate swing 0.34 V
XCN    tank_n gate_n sky130_fd_pr__cap_mim_m3_1 w=6 l=6                                                        $ 75 fF
XRP    bias   gate_p vss    sky130_fd_pr__res_high_po w=0.35 l=20.7                                           $ 20 kohm, 70 MHz corner
XRN    bias   gate_n vss    sky130_fd_pr__res_high_po w=0.35 l=20.7                                           $ 20 kohm

.ends driver
