* ============================================================================
* divide2.spice  CML master-slave divide-by-2, CML-to-CMOS converter
* ============================================================================
* The latches' clock, track and hold devices are lvt. With the standard nfet
* (Vth near 0.75 V) the four-high stack at 1.71 V left a slow corner where the
* divider sat on its symmetric state and never started.

.subckt divide2 in_p in_n out ibias vdd vss

* ---------------------------------------------------------------- bias
* The diode takes the bias block's ibias_div and a local 40 uA. ibias_div is
* constant-gm: 50 uA nominal, but 33 uA with res high and cold and 83 uA with
* res low and hot, which moved the latches' free run by 2.5x. The local
* current falls when hot, so the sum moves 0.67 to 1.27x. Each tail copies
* 8x the diode. The clock gates sit one replica Vgs above the tail drain.
XMdiode       ibias        ibias        vss          vss  sky130_fd_pr__nfet_01v8     w=16   l=0.5  nf=2  ad=2.32  as=4.64  pd=16.58 ps=33.16   $ two units, about 95 uA
XMlocal       ibias        vss          vdd          vdd  sky130_fd_pr__pfet_01v8     w=9    l=4    nf=1  ad=2.61  as=2.61  pd=18.58 ps=18.58   $ 42 uA at tt, 29 to 54 uA
XMsink        mirror       ibias        vss          vss  sky130_fd_pr__nfet_01v8     w=4    l=0.5  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58    $ quarter of the diode, about 25 uA
XMmirror_in   mirror       mirror       vdd          vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.5  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58    $ 24 uA at Vsg about 1.2 V
XMmirror_out  clock_bias   mirror       vdd          vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.5  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58    $ 1:1 copy into the replica
XMreplica     clock_bias   clock_bias   replica_tail vss  sky130_fd_pr__nfet_01v8_lvt w=0.7  l=0.15 nf=1  ad=0.203 as=0.203 pd=1.98  ps=1.98    $ sets the clock gates' bias
XRreplica     replica_tail vss          vss               sky130_fd_pr__res_high_po   w=0.35 l=12                                               $ tail drains near 0.25 V

* ---------------------------------------------------------------- clock coupling
* Each MIM feeds two clock gates of about 25 fF, so 86% of the followers'
* swing (0.19 V peak at the set amplitude) reaches them and the driver sees
* about 20 fF a side.
XCclock_p     in_p         clock_p                        sky130_fd_pr__cap_mim_m3_1  w=8.5  l=8.5                                              $ 150 fF, 6x the gate load
XCclock_n     in_n         clock_n                        sky130_fd_pr__cap_mim_m3_1  w=8.5  l=8.5                                              $ 150 fF, 6x the gate load
XRclock_p     clock_bias   clock_p      vss               sky130_fd_pr__res_high_po   w=0.35 l=20                                               $ 21 kOhm, corner near 45 MHz
XRclock_n     clock_bias   clock_n      vss               sky130_fd_pr__res_high_po   w=0.35 l=20                                               $ 21 kOhm, corner near 45 MHz

* ---------------------------------------------------------------- master latch
* Transparent while clock_p is high, taking the slave's output inverted.
* The load MIMs and the strong hold pair set the self-oscillation at 1.5 to
* 2.6 GHz over the corners and crossings (none at ss and cold), near half
* the input, so half the nominal drive (95 mV peak) still locks the divider
* from 2.8 to 3.6 GHz. With the latches' own capacitance alone it ran at 6
* to 7 GHz, and a weak input at 2.8 GHz left it chattering.
XMtail_m      tail_m       ibias        vss          vss  sky130_fd_pr__nfet_01v8     w=128  l=0.5  nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 $ 8x the diode, 0.75 mA at tt
XMclock_mt    track_m      clock_p      tail_m       vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.15 nf=2  ad=1.45  as=2.9   pd=10.58 ps=21.16   $ wider for a weak clock, 1.25x the track pair
XMclock_mh    hold_m       clock_n      tail_m       vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.15 nf=2  ad=1.45  as=2.9   pd=10.58 ps=21.16   $ wider for a weak clock, 1.25x the track pair
XMtrack_mp    master_n     slave_n      track_m      vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16   $ about 95 uA/um at the full tail
XMtrack_mn    master_p     slave_p      track_m      vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16   $ about 95 uA/um at the full tail
XMhold_mp     master_n     master_p     hold_m       vss  sky130_fd_pr__nfet_01v8_lvt w=11   l=0.15 nf=2  ad=1.595 as=3.19  pd=11.58 ps=23.16   $ 1.4x the track pair, locks far below the free run
XMhold_mn     master_p     master_n     hold_m       vss  sky130_fd_pr__nfet_01v8_lvt w=11   l=0.15 nf=2  ad=1.595 as=3.19  pd=11.58 ps=23.16   $ 1.4x the track pair, locks far below the free run
XRload_mp     vdd          master_p     vss               sky130_fd_pr__res_high_po   w=2    l=4.5                                              $ 0.93 kOhm, about 0.5 V swing
XRload_mn     vdd          master_n     vss               sky130_fd_pr__res_high_po   w=2    l=4.5                                              $ 0.93 kOhm, about 0.5 V swing
XCload_mp     master_p     vss                            sky130_fd_pr__cap_mim_m3_1  w=5     l=5                                               $ 53 fF, free run near half the input
XCload_mn     master_n     vss                            sky130_fd_pr__cap_mim_m3_1  w=5     l=5                                               $ 53 fF, free run near half the input

* ---------------------------------------------------------------- slave latch
* Transparent while clock_n is high, following the master.
XMtail_s      tail_s       ibias        vss          vss  sky130_fd_pr__nfet_01v8     w=128  l=0.5  nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 $ 8x the diode, 0.75 mA at tt
XMclock_st    track_s      clock_n      tail_s       vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.15 nf=2  ad=1.45  as=2.9   pd=10.58 ps=21.16   $ wider for a weak clock, 1.25x the track pair
XMclock_sh    hold_s       clock_p      tail_s       vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.15 nf=2  ad=1.45  as=2.9   pd=10.58 ps=21.16   $ wider for a weak clock, 1.25x the track pair
XMtrack_sp    slave_n      master_p     track_s      vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16   $ about 95 uA/um at the full tail
XMtrack_sn    slave_p      master_n     track_s      vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16   $ about 95 uA/um at the full tail
XMhold_sp     slave_n      slave_p      hold_s       vss  sky130_fd_pr__nfet_01v8_lvt w=11   l=0.15 nf=2  ad=1.595 as=3.19  pd=11.58 ps=23.16   $ 1.4x the track pair, locks far below the free run
XMhold_sn     slave_p      slave_n      hold_s       vss  sky130_fd_pr__nfet_01v8_lvt w=11   l=0.15 nf=2  ad=1.595 as=3.19  pd=11.58 ps=23.16   $ 1.4x the track pair, locks far below the free run
XRload_sp     vdd          slave_p      vss               sky130_fd_pr__res_high_po   w=2    l=4.5                                              $ 0.93 kOhm, about 0.5 V swing
XRload_sn     vdd          slave_n      vss               sky130_fd_pr__res_high_po   w=2    l=4.5                                              $ 0.93 kOhm, about 0.5 V swing
XCload_sp     slave_p      vss                            sky130_fd_pr__cap_mim_m3_1  w=5     l=5                                               $ 53 fF, free run near half the input
XCload_sn     slave_n      vss                            sky130_fd_pr__cap_mim_m3_1  w=5     l=5                                               $ 53 fF, free run near half the input

* ---------------------------------------------------------------- CML to CMOS
* One side only. The self-biased inverter sits at its own trip point, so the
* duty cycle follows the CML crossing and not the inverter's threshold. The
* extra few fF on slave_p also keeps a matched simulation off the symmetric
* state at power-up.
XCconvert     slave_p      convert_in                     sky130_fd_pr__cap_mim_m3_1  w=4.3  l=4.3                                              $ 40 fF, 4x the inverter's gate
XRconvert     convert_mid  convert_in   vss               sky130_fd_pr__res_high_po   w=0.35 l=50                                               $ 51 kOhm, corner near 0.25 GHz
XMconvert_n   convert_mid  convert_in   vss          vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 nf=1  ad=0.435 as=0.435 pd=3.58  ps=3.58    $ trip near 0.87 V with the pfet
XMconvert_p   convert_mid  convert_in   vdd          vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58    $ pfet about a third as strong
XMsquare_n    square       convert_mid  vss          vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58    $ restores the rails
XMsquare_p    square       convert_mid  vdd          vdd  sky130_fd_pr__pfet_01v8     w=3    l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58    $ restores the rails
XMout_n       out          square       vss          vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 nf=1  ad=0.435 as=0.435 pd=3.58  ps=3.58    $ drives the TSPC clock, about 10 fF
XMout_p       out          square       vdd          vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58    $ drives the TSPC clock, about 10 fF

.ends divide2
