* ============================================================================
* divide16.spice  TSPC divide-by-2 and three static toggle stages
* ============================================================================
* The static stages are own 18-device flops, not the kit's 28-device
* sky130_fd_sc_hd__dfxbp_1, to keep the whole loop's transient short.

* ---------------------------------------------------------------- static toggle
* Master-slave flop with transmission gates and clocked keepers, its Q_N fed
* back as D. Static, so it holds at any clock rate and starts from any state.
.subckt divide16_toggle clock q vdd vss

* clock inverter
XMclock_n     clock_b      clock        vss          vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  $ near minimum, light clock load
XMclock_p     clock_b      clock        vdd          vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ pfet twice the nfet

* master, transparent while the clock is low
XMpass_mn     q_b          clock_b      master       vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  $ near minimum, light clock load
XMpass_mp     q_b          clock        master       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ pfet twice the nfet
XMinvert_mn   master_b     master       vss          vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  $ drives the slave's pass gate
XMinvert_mp   master_b     master       vdd          vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ drives the slave's pass gate
XMkeep_mn     master_keep  master_b     vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, minimum
XMkeep_mp     master_keep  master_b     vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, minimum
XMhold_mn     master_keep  clock        master       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, minimum
XMhold_mp     master_keep  clock_b      master       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, minimum

* slave, transparent while the clock is high
XMpass_sn     master_b     clock        q_b          vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  $ near minimum, light clock load
XMpass_sp     master_b     clock_b      q_b          vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ pfet twice the nfet
XMinvert_sn   q            q_b          vss          vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  $ next stage's clock and a buffer
XMinvert_sp   q            q_b          vdd          vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ next stage's clock and a buffer
XMkeep_sn     slave_keep   q            vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, minimum
XMkeep_sp     slave_keep   q            vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, minimum
XMhold_sn     slave_keep   clock_b      q_b          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, minimum
XMhold_sp     slave_keep   clock        q_b          vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, minimum

.ends divide16_toggle

* ---------------------------------------------------------------- divider
.subckt divide16 in fb tap vdd vss

* TSPC divide-by-2 for in up to 1.8 GHz, its output node fed back as D
* From an all-zero start the first rising edge of in pulls half_b high, so
* the stage needs no reset.
XMfirst_p     first        half_b       vdd          vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ stacked pfets, 2x the nfet
XMfirst_c     sample       in           first        vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ stacked pfets, 2x the nfet
XMfirst_n     sample       half_b       vss          vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ single nfet, half the stacked pfets
XMsecond_c    evaluate     in           vdd          vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ precharge within a 0.28 ns half cycle
XMsecond_n    evaluate     sample       second       vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ stacked nfets, 1.5x the single
XMsecond_c2   second       in           vss          vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ stacked nfets, 1.5x the single
XMthird_p     half_b       evaluate     vdd          vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ pulls the output up within a half cycle
XMthird_c     half_b       in           third        vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ stacked nfets, 1.5x the single
XMthird_n     third        evaluate     vss          vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ stacked nfets, 1.5x the single
XMhalf_n      half         half_b       vss          vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ light load on the dynamic node
XMhalf_p      half         half_b       vdd          vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ light load on the dynamic node

* static stages at in/4, in/8 and in/16, each net named by its share of in
Xquarter      half         quarter      vdd          vss  divide16_toggle
Xeighth       quarter      eighth       vdd          vss  divide16_toggle
Xsixteenth    eighth       sixteenth    vdd          vss  divide16_toggle

* output buffers for the PFD's flop and the logic
XMtap_an      tap_b        eighth       vss          vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ small load on the stage output
XMtap_ap      tap_b        eighth       vdd          vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ small load on the stage output
XMtap_bn      tap          tap_b        vss          vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ kit flop and 30 fF, 0.13 ns edges at ss
XMtap_bp      tap          tap_b        vdd          vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58  $ kit flop and 30 fF, 0.13 ns edges at ss
XMfb_an       fb_b         sixteenth    vss          vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ small load on the stage output
XMfb_ap       fb_b         sixteenth    vdd          vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ small load on the stage output
XMfb_bn       fb           fb_b         vss          vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ kit flop and 30 fF, 0.13 ns edges at ss
XMfb_bp       fb           fb_b         vdd          vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58  $ kit flop and 30 fF, 0.13 ns edges at ss

.ends divide16
