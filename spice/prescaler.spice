* ============================================================================
* prescaler.spice  CML 2/3 prescaler at 3.2 GHz
* ============================================================================
* Two CML flip-flops clocked by the input. The first (first, one) toggles;
* the second (second, two) is one delayed by an input cycle. The first
* master takes NOR(one, two AND control), so with control high the state
* one low, two high holds one low for one more input cycle. out follows
* one, so an out cycle is 2 input cycles, or 3 when control is high.
*
* The control flop samples mod_in AND p on a clock made from the second
* master's falling edge, 1.5 input cycles into each out cycle (0.46 to 0.50
* ns after out's rising edge at tt, 3.2 GHz). So mod_in and p must be
* stable over that instant; the mmd's 0.05 to 0.35 ns after out meets it.
* A command read in one out cycle lengthens the next out cycle to 3 input
* cycles. Sampled on out itself, control reached the master after it had
* started reading at ss (105 C and -40 C), and cycles were swallowed twice.
*
* Delay from the crossing where in_n rises above in_p to out's rising
* edge, 3.2 GHz: about 250 ps at tt, 320 to 330 ps at ss, 180 to 190 ps at
* ff (means). The edge after a 3-cycle comes up to 25 ps late and the
* delay drifts back over about ten out cycles: 18 to 49 ps peak to peak.
*
* The converters' inverters are lvt at l = 0.35 um for the pfet: standard
* pairs barely conduct at their trip point at ss, -40 C, 1.71 V, and out
* missed edges there. Their self-bias is 0.2 MOhm: divide2's 51 kOhm let
* the 2/3 duty move the trip point, 45 ps on the edge after a 3-cycle.

.subckt prescaler in_p in_n p mod_in out ibias vdd vss

* ---------------------------------------------------------------- bias
XMdiode       ibias        ibias        vss          vss  sky130_fd_pr__nfet_01v8     w=16   l=0.5  nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16   $ two units, about 95 uA
XMlocal       ibias        vss          vdd          vdd  sky130_fd_pr__pfet_01v8     w=9    l=4    nf=1  ad=2.61   as=2.61   pd=18.58  ps=18.58   $ 42 uA at tt, 29 to 54 uA
XMsink        mirror       ibias        vss          vss  sky130_fd_pr__nfet_01v8     w=4    l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58    $ quarter of the diode, about 25 uA
XMmirror_in   mirror       mirror       vdd          vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58    $ 24 uA at Vsg about 1.2 V
XMmirror_out  clock_bias   mirror       vdd          vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58    $ 1:1 copy into the replica
XMreplica     clock_bias   clock_bias   replica_tail vss  sky130_fd_pr__nfet_01v8_lvt w=0.7  l=0.15 nf=1  ad=0.203  as=0.203  pd=1.98   ps=1.98    $ sets the clock gates' bias
XRreplica     replica_tail vss          vss               sky130_fd_pr__res_high_po   w=0.35 l=12                                                 $ tail drains near 0.25 V

* ---------------------------------------------------------------- clock coupling
XCclock_p     in_p         clock_p                        sky130_fd_pr__cap_mim_m3_1  w=8.5  l=8.5                                                $ 150 fF, 5x the gate load
XCclock_n     in_n         clock_n                        sky130_fd_pr__cap_mim_m3_1  w=8.5  l=8.5                                                $ 150 fF, 5x the gate load
XRclock_p     clock_bias   clock_p      vss               sky130_fd_pr__res_high_po   w=0.35 l=20                                                 $ 21 kOhm, corner near 45 MHz
XRclock_n     clock_bias   clock_n      vss               sky130_fd_pr__res_high_po   w=0.35 l=20                                                 $ 21 kOhm, corner near 45 MHz

* ---------------------------------------------------------------- first master, NOR gate
* Series side twice the unit; control and control_b are CMOS levels, whose
* high equals the CML high.
XMtail_1      tail_1       ibias        vss          vss  sky130_fd_pr__nfet_01v8     w=80   l=0.5  nf=10 ad=11.6   as=13.92  pd=82.9   ps=99.48   $ 5x the diode, 0.48 mA at tt
XMclock_1t    gate_1       clock_p      tail_1       vss  sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15 nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.16   $ wider for a weak clock
XMclock_1h    hold_1       clock_n      tail_1       vss  sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15 nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.16   $ wider for a weak clock
XMone_p       first_p      one_p        gate_1       vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16   $ as the series side, even load on one
XMtwo_p       first_p      two_p        swallow_p    vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16   $ series pair, twice the unit
XMcontrol_p   swallow_p    control      gate_1       vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16   $ series pair, twice the unit
XMone_n       first_n      one_n        series_1     vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16   $ series pair, twice the unit
XMtwo_n       series_1     two_n        gate_1       vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16   $ series pair, twice the unit
XMcontrol_n   series_1     control_b    gate_1       vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16   $ series pair, twice the unit
XMhold_1p     first_n      first_p      hold_1       vss  sky130_fd_pr__nfet_01v8_lvt w=7    l=0.15 nf=2  ad=1.015  as=2.03   pd=7.58   ps=15.16   $ 1.4x the track pair
XMhold_1n     first_p      first_n      hold_1       vss  sky130_fd_pr__nfet_01v8_lvt w=7    l=0.15 nf=2  ad=1.015  as=2.03   pd=7.58   ps=15.16   $ 1.4x the track pair
XRload_1p     vdd          first_p      vss               sky130_fd_pr__res_high_po   w=2    l=7.5                                                $ 1.42 kOhm, about 0.5 V swing
XRload_1n     vdd          first_n      vss               sky130_fd_pr__res_high_po   w=2    l=7.5                                                $ 1.42 kOhm, about 0.5 V swing
XCload_1p     first_p      vss                            sky130_fd_pr__cap_mim_m3_1  w=4    l=4                                                  $ 35 fF, free run near half the input
XCload_1n     first_n      vss                            sky130_fd_pr__cap_mim_m3_1  w=4    l=4                                                  $ 35 fF, free run near half the input

* ---------------------------------------------------------------- first slave
XMtail_2      tail_2       ibias        vss          vss  sky130_fd_pr__nfet_01v8     w=80   l=0.5  nf=10 ad=11.6   as=13.92  pd=82.9   ps=99.48   $ 5x the diode, 0.48 mA at tt
XMclock_2t    track_2      clock_n      tail_2       vss  sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15 nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.16   $ wider for a weak clock
XMclock_2h    hold_2       clock_p      tail_2       vss  sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15 nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.16   $ wider for a weak clock
XMtrack_2p    one_n        first_p      track_2      vss  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.15 nf=2  ad=0.725  as=1.45   pd=5.58   ps=11.16   $ about 95 uA/um at the full tail
XMtrack_2n    one_p        first_n      track_2      vss  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.15 nf=2  ad=0.725  as=1.45   pd=5.58   ps=11.16   $ about 95 uA/um at the full tail
XMhold_2p     one_n        one_p        hold_2       vss  sky130_fd_pr__nfet_01v8_lvt w=7    l=0.15 nf=2  ad=1.015  as=2.03   pd=7.58   ps=15.16   $ 1.4x the track pair
XMhold_2n     one_p        one_n        hold_2       vss  sky130_fd_pr__nfet_01v8_lvt w=7    l=0.15 nf=2  ad=1.015  as=2.03   pd=7.58   ps=15.16   $ 1.4x the track pair
XRload_2p     vdd          one_p        vss               sky130_fd_pr__res_high_po   w=2    l=7.5                                                $ 1.42 kOhm, about 0.5 V swing
XRload_2n     vdd          one_n        vss               sky130_fd_pr__res_high_po   w=2    l=7.5                                                $ 1.42 kOhm, about 0.5 V swing
XCload_2p     one_p        vss                            sky130_fd_pr__cap_mim_m3_1  w=4    l=4                                                  $ 35 fF, free run near half the input
XCload_2n     one_n        vss                            sky130_fd_pr__cap_mim_m3_1  w=4    l=4                                                  $ 35 fF, free run near half the input

* ---------------------------------------------------------------- second master
XMtail_3      tail_3       ibias        vss          vss  sky130_fd_pr__nfet_01v8     w=80   l=0.5  nf=10 ad=11.6   as=13.92  pd=82.9   ps=99.48   $ 5x the diode, 0.48 mA at tt
XMclock_3t    track_3      clock_p      tail_3       vss  sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15 nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.16   $ wider for a weak clock
XMclock_3h    hold_3       clock_n      tail_3       vss  sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15 nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.16   $ wider for a weak clock
XMtrack_3p    second_n     one_p        track_3      vss  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.15 nf=2  ad=0.725  as=1.45   pd=5.58   ps=11.16   $ about 95 uA/um at the full tail
XMtrack_3n    second_p     one_n        track_3      vss  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.15 nf=2  ad=0.725  as=1.45   pd=5.58   ps=11.16   $ about 95 uA/um at the full tail
XMhold_3p     second_n     second_p     hold_3       vss  sky130_fd_pr__nfet_01v8_lvt w=7    l=0.15 nf=2  ad=1.015  as=2.03   pd=7.58   ps=15.16   $ 1.4x the track pair
XMhold_3n     second_p     second_n     hold_3       vss  sky130_fd_pr__nfet_01v8_lvt w=7    l=0.15 nf=2  ad=1.015  as=2.03   pd=7.58   ps=15.16   $ 1.4x the track pair
XRload_3p     vdd          second_p     vss               sky130_fd_pr__res_high_po   w=2    l=7.5                                                $ 1.42 kOhm, about 0.5 V swing
XRload_3n     vdd          second_n     vss               sky130_fd_pr__res_high_po   w=2    l=7.5                                                $ 1.42 kOhm, about 0.5 V swing
XCload_3p     second_p     vss                            sky130_fd_pr__cap_mim_m3_1  w=4    l=4                                                  $ 35 fF, free run near half the input
XCload_3n     second_n     vss                            sky130_fd_pr__cap_mim_m3_1  w=4    l=4                                                  $ 35 fF, free run near half the input

* ---------------------------------------------------------------- second slave
XMtail_4      tail_4       ibias        vss          vss  sky130_fd_pr__nfet_01v8     w=80   l=0.5  nf=10 ad=11.6   as=13.92  pd=82.9   ps=99.48   $ 5x the diode, 0.48 mA at tt
XMclock_4t    track_4      clock_n      tail_4       vss  sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15 nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.16   $ wider for a weak clock
XMclock_4h    hold_4       clock_p      tail_4       vss  sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15 nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.16   $ wider for a weak clock
XMtrack_4p    two_n        second_p     track_4      vss  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.15 nf=2  ad=0.725  as=1.45   pd=5.58   ps=11.16   $ about 95 uA/um at the full tail
XMtrack_4n    two_p        second_n     track_4      vss  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.15 nf=2  ad=0.725  as=1.45   pd=5.58   ps=11.16   $ about 95 uA/um at the full tail
XMhold_4p     two_n        two_p        hold_4       vss  sky130_fd_pr__nfet_01v8_lvt w=7    l=0.15 nf=2  ad=1.015  as=2.03   pd=7.58   ps=15.16   $ 1.4x the track pair
XMhold_4n     two_p        two_n        hold_4       vss  sky130_fd_pr__nfet_01v8_lvt w=7    l=0.15 nf=2  ad=1.015  as=2.03   pd=7.58   ps=15.16   $ 1.4x the track pair
XRload_4p     vdd          two_p        vss               sky130_fd_pr__res_high_po   w=2    l=7.5                                                $ 1.42 kOhm, about 0.5 V swing
XRload_4n     vdd          two_n        vss               sky130_fd_pr__res_high_po   w=2    l=7.5                                                $ 1.42 kOhm, about 0.5 V swing
XCload_4p     two_p        vss                            sky130_fd_pr__cap_mim_m3_1  w=4    l=4                                                  $ 35 fF, free run near half the input
XCload_4n     two_n        vss                            sky130_fd_pr__cap_mim_m3_1  w=4    l=4                                                  $ 35 fF, free run near half the input

* ---------------------------------------------------------------- CML to CMOS
XCconvert     one_n        convert_in                     sky130_fd_pr__cap_mim_m3_1  w=5    l=5                                                  $ 53 fF, 4x the inverter's gate
XRconvert     convert_mid  convert_in   vss               sky130_fd_pr__res_high_po   w=0.35 l=200                                                $ 0.2 MOhm
XMconvert_n   convert_mid  convert_in   vss          vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58    $ lvt pair: a standard pair barely conducts at ss, -40 C
XMconvert_p   convert_mid  convert_in   vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35 nf=1  ad=1.45   as=1.45   pd=10.58  ps=10.58   $ trip 0.83 to 0.89 V, 60 to 230 uA
XMsquare_n    square       convert_mid  vss          vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ lvt, squares a slow edge at ss, -40 C
XMsquare_p    square       convert_mid  vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=2.5  l=0.35 nf=1  ad=0.725  as=0.725  pd=5.58   ps=5.58    $ lvt, squares a slow edge at ss, -40 C
XMout_n       out          square       vss          vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58    $ the mmd's first cell and a flop, 20 fF
XMout_p       out          square       vdd          vdd  sky130_fd_pr__pfet_01v8     w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16   $ the mmd's first cell and a flop, 20 fF

* ---------------------------------------------------------------- sampling clock
XCsample      second_p     sample_in                      sky130_fd_pr__cap_mim_m3_1  w=4    l=4                                                  $ 35 fF, 3x the inverter's gate
XRsample      sample_mid   sample_in    vss               sky130_fd_pr__res_high_po   w=0.35 l=200                                                $ 0.2 MOhm
XMsample_n    sample_mid   sample_in    vss          vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ half the output converter
XMsample_p    sample_mid   sample_in    vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=2.5  l=0.35 nf=1  ad=0.725  as=0.725  pd=5.58   ps=5.58    $ half the output converter
XMsharp_n     sample_b     sample_mid   vss          vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58    $ lvt, squares a slow edge at ss, -40 C
XMsharp_p     sample_b     sample_mid   vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 nf=1  ad=0.3625 as=0.3625 pd=3.08   ps=3.08    $ lvt, squares a slow edge at ss, -40 C
XMtick_n      sample_clock sample_b     vss          vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ drives the flop's four clock gates
XMtick_p      sample_clock sample_b     vdd          vdd  sky130_fd_pr__pfet_01v8     w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58    $ drives the flop's four clock gates

* ---------------------------------------------------------------- control flop
XMnand_pa     enable_b     mod_in       vdd          vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ light load on the mmd's flops
XMnand_pb     enable_b     p            vdd          vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ light load on the mmd's flops
XMnand_na     enable_b     mod_in       nand_mid     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ stacked pair
XMnand_nb     nand_mid     p            vss          vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ stacked pair
XMfirst_p     stage_1p     enable_b     vdd          vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ stacked pfets
XMfirst_c     stage_1      sample_clock stage_1p     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ stacked pfets
XMfirst_n     stage_1      enable_b     vss          vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58    $ half the stacked pfets
XMsecond_c    stage_2      sample_clock vdd          vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ precharge within half a cycle
XMsecond_n    stage_2      stage_1      stage_2n     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ stacked nfets, fast evaluate
XMsecond_c2   stage_2n     sample_clock vss          vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ stacked nfets, fast evaluate
XMthird_p     control      stage_2      vdd          vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58    $ drives a CML gate and the inverter
XMthird_c     control      sample_clock stage_3n     vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58    $ stacked nfets
XMthird_n     stage_3n     stage_2      vss          vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58    $ stacked nfets
XMinvert_n    control_b    control      vss          vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58    $ drives a CML gate
XMinvert_p    control_b    control      vdd          vdd  sky130_fd_pr__pfet_01v8     w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58    $ drives a CML gate

.ends prescaler
