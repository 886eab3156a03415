* ============================================================================
* vco.spice  LC oscillator, PMOS pair, varactor slices, MIM bank
* ============================================================================

.subckt vco tank_p tank_n vctrl band0 band1 band2 trim0 trim1 trim2 trim3 ibias
+ vvar0 vvar1 vvar2 vmid en vdd vss

* ---------------------------------------------------------------- tail and trim
* Every tail device is a copy of one 10 uA unit. The units are lvt because
* the standard pfet's threshold is near 1.1 V at l=1, which would leave the
* tail too little headroom at 1.71 V. A trim slice is switched at its gate,
* so no switch sits in the tail's path.
Xdiode     ibias   ibias   vdd     vdd   sky130_fd_pr__pfet_01v8_lvt  w=3    l=1     nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58   m=5   $ 5 units take the 50 uA bias
Xenable    ibias   en      vdd     vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15  nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58          $ holds the bias line at vdd while en is low
Xbase      tail    ibias   vdd     vdd   sky130_fd_pr__pfet_01v8_lvt  w=3    l=1     nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58   m=45  $ 0.45 mA floor at trim code 0
Xtrim0     tail    gate0   vdd     vdd   sky130_fd_pr__pfet_01v8_lvt  w=3    l=1     nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58   m=7   $ 70 uA a trim step
Xtrim1     tail    gate1   vdd     vdd   sky130_fd_pr__pfet_01v8_lvt  w=3    l=1     nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58   m=14  $ 2 steps
Xtrim2     tail    gate2   vdd     vdd   sky130_fd_pr__pfet_01v8_lvt  w=3    l=1     nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58   m=28  $ 4 steps
Xtrim3     tail    gate3   vdd     vdd   sky130_fd_pr__pfet_01v8_lvt  w=3    l=1     nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58   m=56  $ 8 steps

* Gate switches. The pass devices are lvt so that they still conduct with
* the bias line near vdd - 0.8 V at 1.71 V. The pfets park an idle slice's
* gate at vdd.
Xpass0     gate0   trim0   ibias   vss   sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58          $ gate node only, no DC current
Xpass1     gate1   trim1   ibias   vss   sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58          $ gate node only
Xpass2     gate2   trim2   ibias   vss   sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58          $ gate node only
Xpass3     gate3   trim3   ibias   vss   sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58          $ gate node only
Xpark0     gate0   trim0   vdd     vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58          $ gate node only
Xpark1     gate1   trim1   vdd     vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58          $ gate node only
Xpark2     gate2   trim2   vdd     vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58          $ gate node only
Xpark3     gate3   trim3   vdd     vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58          $ gate node only

* ---------------------------------------------------------------- cross-coupled pair
* Wells on vdd, not on the tail: the tail dips below the positive drain
* peak every half cycle, and a well on the tail would forward-bias there.
Xpair_p    tank_p  tank_n  tail    vdd   sky130_fd_pr__pfet_01v8      w=48   l=0.15  nf=8  ad=6.96  as=8.7   pd=50.32  ps=62.9           $ start-up gm at 105 C and 1.71 V
Xpair_n    tank_n  tank_p  tail    vdd   sky130_fd_pr__pfet_01v8      w=48   l=0.15  nf=8  ad=6.96  as=8.7   pd=50.32  ps=62.9           $ matches Xpair_p

* ---------------------------------------------------------------- varactor slices
* Each slice is a series MIM into the gate of a pfet whose source, drain
* and well sit on vctrl, so the wells carry no tank swing. A slice's slope
* against vctrl is a bell about 0.6 V wide, peaking near its vvar less
* 0.26 V, that moves down about 1.7 mV/K, and it turns negative about
* 0.34 V above its vvar as the channel inverts. Between -40 and 105 C the
* bells move by about 0.25 V, so the top slice sits high enough that its
* bell still covers 1.26 V when hot, and the low slice's inversion, which
* pulls the top down when hot, is kept to what 0.54 V needs. Every MIM is
* 1.6x its gate in accumulation, and Rb (Cs + Cv) is 5.5 ns.
Xseries0_p tank_p  var0_p                sky130_fd_pr__cap_mim_m3_1   w=9.21  l=9.21                                                     $ 176 fF
Xseries0_n tank_n  var0_n                sky130_fd_pr__cap_mim_m3_1   w=9.21  l=9.21                                                     $ as Xseries0_p
Xvar0_p    vctrl   var0_p  vctrl   vctrl sky130_fd_pr__pfet_01v8      w=26   l=0.5   nf=13 ad=4.06  as=4.06  pd=32.06  ps=32.06          $ 13 um2, holds 0.54 V at cold
Xvar0_n    vctrl   var0_n  vctrl   vctrl sky130_fd_pr__pfet_01v8      w=26   l=0.5   nf=13 ad=4.06  as=4.06  pd=32.06  ps=32.06          $ as Xvar0_p
Xbias0_p   var0_p  vvar0   vss           sky130_fd_pr__res_high_po    w=0.35 l=18.37                                                     $ 19 kOhm
Xbias0_n   var0_n  vvar0   vss           sky130_fd_pr__res_high_po    w=0.35 l=18.37                                                     $ 19 kOhm

Xseries1_p tank_p  var1_p                sky130_fd_pr__cap_mim_m3_1   w=7.23  l=7.23                                                     $ 108 fF
Xseries1_n tank_n  var1_n                sky130_fd_pr__cap_mim_m3_1   w=7.23  l=7.23                                                     $ as Xseries1_p
Xvar1_p    vctrl   var1_p  vctrl   vctrl sky130_fd_pr__pfet_01v8      w=16   l=0.5   nf=8  ad=2.32  as=2.9   pd=18.32  ps=22.9           $ 8 um2, fills the middle
Xvar1_n    vctrl   var1_n  vctrl   vctrl sky130_fd_pr__pfet_01v8      w=16   l=0.5   nf=8  ad=2.32  as=2.9   pd=18.32  ps=22.9           $ as Xvar1_p
Xbias1_p   var1_p  vvar1   vss           sky130_fd_pr__res_high_po    w=0.35 l=30.41                                                     $ 31 kOhm
Xbias1_n   var1_n  vvar1   vss           sky130_fd_pr__res_high_po    w=0.35 l=30.41                                                     $ 31 kOhm

Xseries2_p tank_p  var2_p                sky130_fd_pr__cap_mim_m3_1   w=12.47 l=12.47                                                    $ 322 fF
Xseries2_n tank_n  var2_n                sky130_fd_pr__cap_mim_m3_1   w=12.47 l=12.47                                                    $ as Xseries2_p
Xvar2_p    vctrl   var2_p  vctrl   vctrl sky130_fd_pr__pfet_01v8      w=48   l=0.5   nf=24 ad=6.96  as=7.54  pd=54.96  ps=59.54          $ 24 um2, top of the window
Xvar2_n    vctrl   var2_n  vctrl   vctrl sky130_fd_pr__pfet_01v8      w=48   l=0.5   nf=24 ad=6.96  as=7.54  pd=54.96  ps=59.54          $ as Xvar2_p
Xbias2_p   var2_p  vvar2   vss           sky130_fd_pr__res_high_po    w=0.35 l=9.58                                                      $ 10.5 kOhm
Xbias2_n   var2_n  vvar2   vss           sky130_fd_pr__res_high_po    w=0.35 l=9.58                                                      $ 10.5 kOhm

* ---------------------------------------------------------------- band bank
* Unit k is MIM - switch - MIM across the tank. Off, its inner nodes are
* pulled to vmid, so the switch junctions stay reversed under the coupled
* swing and the oxide sees at most vmid plus that swing. On, they are pulled
* to ground. Each pull level comes from an inverter supplied from vmid.
* Unit 0's MIM is a little large for its weight, because the pull resistors'
* fixed parasitic is a larger share of its off-state capacitance.
Xbank0_p   tank_p  inner0_p              sky130_fd_pr__cap_mim_m3_1   w=3.82 l=3.82                                                      $ 32 fF, a 25 fF step
Xbank0_n   tank_n  inner0_n              sky130_fd_pr__cap_mim_m3_1   w=3.82 l=3.82                                                      $ as Xbank0_p
Xswitch0   inner0_p band0  inner0_n vss  sky130_fd_pr__nfet_01v8      w=8    l=0.15  nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16          $ 95 ohm, Q near 35
Xpull0_p   inner0_p level0 vss           sky130_fd_pr__res_high_po    w=0.35 l=99.34                                                     $ 100 kOhm, 1% of the tank loss
Xpull0_n   inner0_n level0 vss           sky130_fd_pr__res_high_po    w=0.35 l=99.34                                                     $ 100 kOhm
Xlevel0_up level0  band0   vmid    vmid  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58           $ drives 100 kOhm loads only
Xlevel0_dn level0  band0   vss     vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42   ps=1.42           $ drives 100 kOhm loads only

Xbank1_p   tank_p  inner1_p              sky130_fd_pr__cap_mim_m3_1   w=3.7  l=7.71                                                      $ 61 fF, two steps
Xbank1_n   tank_n  inner1_n              sky130_fd_pr__cap_mim_m3_1   w=3.7  l=7.71                                                      $ as Xbank1_p
Xswitch1   inner1_p band1  inner1_n vss  sky130_fd_pr__nfet_01v8      w=16   l=0.15  nf=4  ad=2.32  as=3.48  pd=17.16  ps=25.74          $ 2x unit 0
Xpull1_p   inner1_p level1 vss           sky130_fd_pr__res_high_po    w=0.35 l=99.34                                                     $ 100 kOhm
Xpull1_n   inner1_n level1 vss           sky130_fd_pr__res_high_po    w=0.35 l=99.34                                                     $ 100 kOhm
Xlevel1_up level1  band1   vmid    vmid  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58           $ drives 100 kOhm loads only
Xlevel1_dn level1  band1   vss     vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42   ps=1.42           $ drives 100 kOhm loads only

Xbank2_p   tank_p  inner2_p              sky130_fd_pr__cap_mim_m3_1   w=7.51 l=7.51                                                      $ 117 fF, four steps
Xbank2_n   tank_n  inner2_n              sky130_fd_pr__cap_mim_m3_1   w=7.51 l=7.51                                                      $ as Xbank2_p
Xswitch2   inner2_p band2  inner2_n vss  sky130_fd_pr__nfet_01v8      w=32   l=0.15  nf=8  ad=4.64  as=5.8   pd=34.32  ps=42.9           $ 4x unit 0
Xpull2_p   inner2_p level2 vss           sky130_fd_pr__res_high_po    w=0.35 l=99.34                                                     $ 100 kOhm
Xpull2_n   inner2_n level2 vss           sky130_fd_pr__res_high_po    w=0.35 l=99.34                                                     $ 100 kOhm
Xlevel2_up level2  band2   vmid    vmid  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58           $ drives 100 kOhm loads only
Xlevel2_dn level2  band2   vss     vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42   ps=1.42           $ drives 100 kOhm loads only

* ---------------------------------------------------------------- fixed tank capacitance
Xfixed_p   tank_p  vss                   sky130_fd_pr__cap_mim_m3_1   w=11.1  l=11.1                                                     $ 253 fF, band 3 locks at typical
Xfixed_n   tank_n  vss                   sky130_fd_pr__cap_mim_m3_1   w=11.1  l=11.1                                                     $ as Xfixed_p

.ends vco
