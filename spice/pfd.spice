* ============================================================================
* pfd.spice  Tri-state PFD, matched drivers, phase window
* ============================================================================

.subckt pfd ref fb up upb dn dnb outside vdd vss

* phase flip-flops
XFup    ref     vdd     reset_b vss vss vdd vdd q_up  sky130_fd_sc_hd__dfrtp_1
XFdn    fb      vdd     reset_b vss vss vdd vdd q_dn  sky130_fd_sc_hd__dfrtp_1

* reset path
* The outputs are gated by the reset, so the overlap is set here and not by
* the flip-flops' slow reset-to-Q, which spreads too far over the corners.
* The reset is asserted through a weak short-channel pull-up, whose delay
* moves least over the corners, and released slowly, so both flip-flops are
* fully cleared before it lets go.
XGboth  q_up    q_dn    vss vss vdd vdd both_b        sky130_fd_sc_hd__nand2_1
XMan    both    both_b  vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum
XMap    both    both_b  vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.55 l=0.15 ad=0.16  as=0.16  pd=1.68  ps=1.68   $ weak, sets the 210 ps overlap
XMrn    reset_b both    vss     vss  sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ two flip-flops and four gates
XMrp    reset_b both    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ slow release

* drivers
* Each output comes from one of two twin inverters with equal loads, so a
* true output and its complement have the same edge shape at the switches'
* thresholds and not only at half supply. The pass gate matches the delay of
* the inverter beside it. The pump counts the up pulse on the rising edges of
* up and upb and the down pulse on the falling edges of dn and dnb, so the
* static phase offset follows the sum of both edges' mismatch.

* up drivers
XMuan   up_a    q_up    up_s    vss  sky130_fd_pr__nfet_01v8  w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ stacked, as strong as a 3 um inverter
XMuar   up_s    reset_b vss     vss  sky130_fd_pr__nfet_01v8  w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ stacked, as strong as a 3 um inverter
XMuap   up_a    q_up    vdd     vdd  sky130_fd_pr__pfet_01v8  w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ drives the pass gate and the inverter
XMuaq   up_a    reset_b vdd     vdd  sky130_fd_pr__pfet_01v8  w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ ends the pulse on reset
XMutn   up_x    vdd     up_a    vss  sky130_fd_pr__nfet_01v8  w=2.3  l=0.15 ad=0.667 as=0.667 pd=5.18  ps=5.18   $ matches the inverter's delay
XMutp   up_x    vss     up_a    vdd  sky130_fd_pr__pfet_01v8  w=4.6  l=0.15 ad=1.334 as=1.334 pd=9.78  ps=9.78   $ matches the inverter's delay
XMuin   up_y    up_a    vss     vss  sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ 22 um output gate
XMuip   up_y    up_a    vdd     vdd  sky130_fd_pr__pfet_01v8  w=12   l=0.15 ad=3.48  as=3.48  pd=24.58 ps=24.58  $ 22 um output gate
XMuon   up      up_x    vss     vss  sky130_fd_pr__nfet_01v8  w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ 20 fF switch gate, fast edges
XMuop   up      up_x    vdd     vdd  sky130_fd_pr__pfet_01v8  w=16   l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58  $ 20 fF switch gate, fast edges
XMubn   upb     up_y    vss     vss  sky130_fd_pr__nfet_01v8  w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ twin of the true output
XMubp   upb     up_y    vdd     vdd  sky130_fd_pr__pfet_01v8  w=16   l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58  $ twin of the true output

* down drivers
XMdan   dn_a    q_dn    dn_s    vss  sky130_fd_pr__nfet_01v8  w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ stacked, as strong as a 3 um inverter
XMdar   dn_s    reset_b vss     vss  sky130_fd_pr__nfet_01v8  w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ stacked, as strong as a 3 um inverter
XMdap   dn_a    q_dn    vdd     vdd  sky130_fd_pr__pfet_01v8  w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ drives the pass gate and the inverter
XMdaq   dn_a    reset_b vdd     vdd  sky130_fd_pr__pfet_01v8  w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ ends the pulse on reset
XMdtn   dn_x    vdd     dn_a    vss  sky130_fd_pr__nfet_01v8  w=2.3  l=0.15 ad=0.667 as=0.667 pd=5.18  ps=5.18   $ matches the inverter's delay
XMdtp   dn_x    vss     dn_a    vdd  sky130_fd_pr__pfet_01v8  w=4.6  l=0.15 ad=1.334 as=1.334 pd=9.78  ps=9.78   $ matches the inverter's delay
XMdin   dn_y    dn_a    vss     vss  sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ 22 um output gate
XMdip   dn_y    dn_a    vdd     vdd  sky130_fd_pr__pfet_01v8  w=12   l=0.15 ad=3.48  as=3.48  pd=24.58 ps=24.58  $ 22 um output gate
XMdon   dn      dn_x    vss     vss  sky130_fd_pr__nfet_01v8  w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ 20 fF switch gate, fast edges
XMdop   dn      dn_x    vdd     vdd  sky130_fd_pr__pfet_01v8  w=16   l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58  $ 20 fF switch gate, fast edges
XMdbn   dnb     dn_y    vss     vss  sky130_fd_pr__nfet_01v8  w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ twin of the true output
XMdbp   dnb     dn_y    vdd     vdd  sky130_fd_pr__pfet_01v8  w=16   l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58  $ twin of the true output

* phase window
* The flip-flop is clocked by the end of the pulse and samples the pulse
* delayed by the window. A short pulse that the RC delay swallows then reads
* as inside, which is right, whereas a delayed clock would be lost with it
* and leave the last cycle's flag standing.
XGidle  q_up    q_dn    vss vss vdd vdd idle          sky130_fd_sc_hd__nor2_1
XMwn    window_drive idle vss   vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88   $ minimum inverter
XMwp    window_drive idle vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum inverter
XRwin   window_drive window vss      sky130_fd_pr__res_high_po  w=0.69 l=72                                   $ 34.5 kOhm
XCwin   window  vss                  sky130_fd_pr__cap_mim_m3_1  w=4.6  l=4.6                                  $ 45 fF, RC 1.55 ns
XFout   idle    window  vss vss vdd vdd outside       sky130_fd_sc_hd__dfxtp_1

.ends pfd
