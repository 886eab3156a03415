* ============================================================================
* loopfilter.spice  Second-order passive loop filter on vctrl
* ============================================================================

.subckt loopfilter vctrl vdd vss

* zero resistor, 22.3 kOhm in four segments
* res_high_po at w=1.41 measures 230 ohm a micron of length plus 278 ohm of
* heads at tt, so each segment is 5.575 kOhm.
XR1     vctrl   zero_1  vss  sky130_fd_pr__res_high_po  w=1.41 l=23.0   $ 5.575 kOhm a segment
XR2     zero_1  zero_2  vss  sky130_fd_pr__res_high_po  w=1.41 l=23.0   $ 5.575 kOhm a segment
XR3     zero_2  zero_3  vss  sky130_fd_pr__res_high_po  w=1.41 l=23.0   $ 5.575 kOhm a segment
XR4     zero_3  zero    vss  sky130_fd_pr__res_high_po  w=1.41 l=23.0   $ 5.575 kOhm a segment

* C1, 16.0 pF in ten units
XC1a    zero    vss  sky130_fd_pr__cap_mim_m3_1  w=28.13 l=28.13  $ 1.60 pF unit
XC1b    zero    vss  sky130_fd_pr__cap_mim_m3_1  w=28.13 l=28.13  $ 1.60 pF unit
XC1c    zero    vss  sky130_fd_pr__cap_mim_m3_1  w=28.13 l=28.13  $ 1.60 pF unit
XC1d    zero    vss  sky130_fd_pr__cap_mim_m3_1  w=28.13 l=28.13  $ 1.60 pF unit
XC1e    zero    vss  sky130_fd_pr__cap_mim_m3_1  w=28.13 l=28.13  $ 1.60 pF unit
XC1f    zero    vss  sky130_fd_pr__cap_mim_m3_1  w=28.13 l=28.13  $ 1.60 pF unit
XC1g    zero    vss  sky130_fd_pr__cap_mim_m3_1  w=28.13 l=28.13  $ 1.60 pF unit
XC1h    zero    vss  sky130_fd_pr__cap_mim_m3_1  w=28.13 l=28.13  $ 1.60 pF unit
XC1i    zero    vss  sky130_fd_pr__cap_mim_m3_1  w=28.13 l=28.13  $ 1.60 pF unit
XC1j    zero    vss  sky130_fd_pr__cap_mim_m3_1  w=28.13 l=28.13  $ 1.60 pF unit

* C2, 0.84 pF less the node's own capacitance
* The rest of vctrl takes 0.69 pF at the 0.94 V lock point with the
* oscillator running (benches/vctrl_node.sp, tt, 40 to 60 ns after a 10 mV
* step): varactor gates through their bias resistors, wells, the idle
* pump's output and wire.
XC2     vctrl   vss  sky130_fd_pr__cap_mim_m3_1  w=8.40  l=8.40   $ 0.15 pF

.ends loopfilter
