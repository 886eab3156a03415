* ============================================================================
* polyphase.spice  Three-stage RC polyphase network, quadrature outputs
* ============================================================================
* After "A 3.2-GHz Quadrature Signal Generator Based on a Single-Stage LC VCO
* in 0.25-um CMOS Process", section 2.2. Branch k has its resistor from input
* k to output k and its capacitor from input k-1 to output k, so the sequence
* with Q lagging I passes and the other is notched at each stage's pole. The
* published 200 ohm and 0.33 pF stage has its pole at 2.41 GHz, so the poles
* here are set afresh at 2.6, 3.2 and 3.9 GHz. The notch does not move with
* the buffers' load, which only scales and turns all four outputs alike.

.subckt polyphase in_p in_n i_p q_p i_n q_n vdd vss

* Stage 1, pole 2.6 GHz, in_p on branches 1 and 2
XR11   in_p   a1     vss    sky130_fd_pr__res_high_po w=5.73 l=7.53    $ 500 ohm with its head, widest for matching
XR12   in_p   a2     vss    sky130_fd_pr__res_high_po w=5.73 l=7.53
XR13   in_n   a3     vss    sky130_fd_pr__res_high_po w=5.73 l=7.53
XR14   in_n   a4     vss    sky130_fd_pr__res_high_po w=5.73 l=7.53
XC11   in_n   a1     sky130_fd_pr__cap_mim_m3_1 w=7.66 l=7.66         $ 122 fF
XC12   in_p   a2     sky130_fd_pr__cap_mim_m3_1 w=7.66 l=7.66
XC13   in_p   a3     sky130_fd_pr__cap_mim_m3_1 w=7.66 l=7.66
XC14   in_n   a4     sky130_fd_pr__cap_mim_m3_1 w=7.66 l=7.66

* Stage 2, pole 3.2 GHz
XR21   a1     b1     vss    sky130_fd_pr__res_high_po w=5.73 l=7.53
XR22   a2     b2     vss    sky130_fd_pr__res_high_po w=5.73 l=7.53
XR23   a3     b3     vss    sky130_fd_pr__res_high_po w=5.73 l=7.53
XR24   a4     b4     vss    sky130_fd_pr__res_high_po w=5.73 l=7.53
XC21   a4     b1     sky130_fd_pr__cap_mim_m3_1 w=6.90 l=6.90         $ 99.5 fF
XC22   a1     b2     sky130_fd_pr__cap_mim_m3_1 w=6.90 l=6.90
XC23   a2     b3     sky130_fd_pr__cap_mim_m3_1 w=6.90 l=6.90
XC24   a3     b4     sky130_fd_pr__cap_mim_m3_1 w=6.90 l=6.90

* Stage 3, pole 3.9 GHz
XR31   b1     q_p    vss    sky130_fd_pr__res_high_po w=5.73 l=7.53
XR32   b2     i_p    vss    sky130_fd_pr__res_high_po w=5.73 l=7.53
XR33   b3     q_n    vss    sky130_fd_pr__res_high_po w=5.73 l=7.53
XR34   b4     i_n    vss    sky130_fd_pr__res_high_po w=5.73 l=7.53
XC31   b4     q_p    sky130_fd_pr__cap_mim_m3_1 w=6.24 l=6.24         $ 81.6 fF
XC32   b1     i_p    sky130_fd_pr__cap_mim_m3_1 w=6.24 l=6.24
XC33   b2     q_n    sky130_fd_pr__cap_mim_m3_1 w=6.24 l=6.24
XC34   b3     i_n    sky130_fd_pr__cap_mim_m3_1 w=6.24 l=6.24

.ends polyphase
