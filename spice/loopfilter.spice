* ============================================================================
* loopfilter.spice  Second-order passive loop filter on vctrl
* ============================================================================

.subckt loopfilter vctrl vdd vss

* zero resistor, 29 kOhm in four segments
XR1     vctrl   zero_1  vss  sky130_fd_pr__res_high_po  w=1.41 l=30.3   $ 7.25 kOhm a segment
XR2     zero_1  zero_2  vss  sky130_fd_pr__res_high_po  w=1.41 l=30.3   $ 7.25 kOhm a segment
XR3     zero_2  zero_3  vss  sky130_fd_pr__res_high_po  w=1.41 l=30.3   $ 7.25 kOhm a segment
XR4     zero_3  zero    vss  sky130_fd_pr__res_high_po  w=1.41 l=30.3   $ 7.25 kOhm a segment

* C1, 10.3 pF in ten units
XC1a    zero    vss  sky130_fd_pr__cap_mim_m3_1  w=22.54 l=22.54  $ 1.03 pF unit
XC1b    zero    vss  sky130_fd_pr__cap_mim_m3_1  w=22.54 l=22.54  $ 1.03 pF unit
XC1c    zero    vss  sky130_fd_pr__cap_mim_m3_1  w=22.54 l=22.54  $ 1.03 pF unit
XC1d    zero    vss  sky130_fd_pr__cap_mim_m3_1  w=22.54 l=22.54  $ 1.03 pF unit
XC1e    zero    vss  sky130_fd_pr__cap_mim_m3_1  w=22.54 l=22.54  $ 1.03 pF unit
XC1f    zero    vss  sky130_fd_pr__cap_mim_m3_1  w=22.54 l=22.54  $ 1.03 pF unit
XC1g    zero    vss  sky130_fd_pr__cap_mim_m3_1  w=22.54 l=22.54  $ 1.03 pF unit
XC1h    zero    vss  sky130_fd_pr__cap_mim_m3_1  w=22.54 l=22.54  $ 1.03 pF unit
XC1i    zero    vss  sky130_fd_pr__cap_mim_m3_1  w=22.54 l=22.54  $ 1.03 pF unit
XC1j    zero    vss  sky130_fd_pr__cap_mim_m3_1  w=22.54 l=22.54  $ 1.03 pF unit

* C2, 0.79 pF less the node's own capacitance
* The node already carries about 0.54 pF: 0.46 pF of varactor gates reached
* through their bias resistors and about 0.05 pF of wells in the oscillator,
* 0.03 pF of pump output and 0.01 pF of wire, so 0.25 pF is drawn.
XC2     vctrl   vss  sky130_fd_pr__cap_mim_m3_1  w=11.0  l=11.0   $ 0.25 pF

.ends loopfilter
