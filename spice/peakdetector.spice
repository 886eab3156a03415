* ============================================================================
* peakdetector.spice  Tank amplitude detector against a set point
* ============================================================================

.subckt peakdetector tank_p tank_n vset ibias high vmid en vdd vss

* enable
XMEp  enb    en     vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ minimum inverter
XMEn  enb    en     vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum inverter

* bias input, 10 uA
XMB1  ibias  en     nd     vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ series switch, no current when disabled
XMB2  nd     nd     vss    vss    sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ diode, 10 uA
XMB3  nd     enb    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ clamp when disabled

* coupling from the tank
* The tank reaches only MIM plates and gates, and the hold node stays above
* 0.2 V, so no junction here is forward-biased at any swing.
XCp   tank_p gp     sky130_fd_pr__cap_mim_m3_1  w=7    l=7                                                     $ 100 fF, 4% loss into the gate
XCn   tank_n gn     sky130_fd_pr__cap_mim_m3_1  w=7    l=7                                                     $ 100 fF
XRp   gp     vmid   vss    sky130_fd_pr__res_high_po   w=0.35 l=106                                        $ 100 kohm, corner 15 MHz
XRn   gn     vmid   vss    sky130_fd_pr__res_high_po   w=0.35 l=106                                        $ 100 kohm

* rectifier
XMR1  vdd    gp     hold   vss    sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ wide, near weak inversion at the peak
XMR2  vdd    gn     hold   vss    sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ wide, near weak inversion at the peak
XMR3  hold   nd     vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ quarter of the diode, 2.5 uA
XCh   hold   vss    sky130_fd_pr__cap_mim_m3_1  w=10   l=10                                                    $ 200 fF, 2 mV ripple

* replica
* The hold node sits at vmid plus the peak less a peak-current Vgs, the
* replica's source a Vgs below vset, so high rises once the peak passes
* the set point. Both sources carry the same body bias at the trip point.
XMR4  vdd    vset   rep    vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ width found flat from -40 to 105 C
XMR5  rep    nd     vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ quarter of the diode, 2.5 uA
XCr   rep    vss    sky130_fd_pr__cap_mim_m3_1  w=10   l=10                                                    $ matches the hold node

* comparator
XMC1  vpc    nd     vss    vss    sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ copies the diode, 10 uA
XMC2  vpc    vpc    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ tail mirror
XMC3  ct     vpc    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ tail, 10 uA
XMC4  c1     hold   ct     vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ input pair
XMC5  co     rep    ct     vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ input pair
XMC6  c1     c1     vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ load mirror
XMC7  co     c1     vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ load mirror

* output
XMO1  cob    co     vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=1    ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ long, limits crowbar current
XMO2  cob    co     vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ long, limits crowbar current
XMO3  no     cob    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ NOR with enb
XMO4  high   enb    no     vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ NOR with enb
XMO5  high   cob    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ NOR with enb
XMO6  high   enb    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ NOR with enb

.ends peakdetector
