* ============================================================================
* mmd.spice  Multi-modulus divider after the prescaler, moduli 8 to 63
* ============================================================================
* Four 2/3 cells of Vaucher's chain, each a pair of TSPC flops clocked by
* the cell before: the count flop (one, two, three, four) toggles, and
* the mod flop takes the cell's mod input on the edge that ends the count
* flop's high cycle. While the mod flop is high with the cell's bit set,
* the count flop stays low one clock more. The prescaler is cell 0, with
* mod_in from a flop clocked by its out and p0 from bit 0's load flop. The
* whole chain divides the oscillator by modulus[5:0], 8 to 63.
*
* Range extension holds an unused top cell's count flop low and its mod
* flop high (cell 4 below 32, cell 3 below 16). That is the state every
* cell is in at the load, so a cell joins or leaves cleanly between two
* cycles. A TSPC output node floats while its clock is low, and cell 4's
* clock stops low for moduli 8 to 15, so its two output nodes carry weak
* keepers. tap is cell 3's output, fout/16 at 50% duty at modulus 32; it
* stops low for moduli 8 to 15.
*
* Every flop starts from any state: the count and mod flops of each cell
* reach their cycle within one divider cycle from any state, with no
* reset.

.subckt mmd clock modulus0 modulus1 modulus2 modulus3 modulus4 modulus5 p0 mod_in fb tap vdd vss

* ---------------------------------------------------------------- cell 1
* Clocked by the prescaler's out at 1.6 GHz; one_mod is the prescaler's mod_in.
XMone_toggle       one_up           one_b            vdd          vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ toggle pull-up
XMone_swallow1     one_swallow      one_mod_b        vdd          vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ swallow pull-up, stacked
XMone_swallow2     one_up           bit1_b           one_swallow  vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ swallow pull-up, stacked
XMone_clock1       one_sample       clock            one_up       vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ stacked with the data pfets
XMone_down         one_sample       one_b            one_foot     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ stacked nfets
XMone_hold         one_foot         one_mod_b        vss          vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ either keeps the cell low
XMone_bit          one_foot         bit1_b           vss          vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ either keeps the cell low
XMone_charge       one_evaluate     clock            vdd          vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ precharge
XMone_sample       one_evaluate     one_sample       one_stack    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ stacked nfets
XMone_clock2       one_stack        clock            vss          vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ stacked nfets
XMone_pull         one_b            one_evaluate     vdd          vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ output up within 0.3 ns
XMone_clock3       one_b            clock            one_tail     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ stacked nfets
XMone_drop         one_tail         one_evaluate     vss          vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ stacked nfets
XMone_n            one              one_b            vss          vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ clocks cell 2, about 12 fF
XMone_p            one              one_b            vdd          vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ clocks cell 2, about 12 fF
XMone_mod_up1      one_mod_up       one              vdd          vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ either pulls up
XMone_mod_up2      one_mod_up       two_mod          vdd          vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ either pulls up
XMone_mod_clock1   one_mod_sample   clock            one_mod_up   vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ stacked with the data pfets
XMone_mod_down1    one_mod_sample   one              one_mod_foot vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked nfets
XMone_mod_down2    one_mod_foot     two_mod          vss          vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked nfets
XMone_mod_charge   one_mod_evaluate clock            vdd          vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ precharge
XMone_mod_sample   one_mod_evaluate one_mod_sample   one_mod_stack vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked nfets
XMone_mod_clock2   one_mod_stack    clock            vss          vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked nfets
XMone_mod_pull     one_mod_b        one_mod_evaluate vdd          vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ output up within 0.3 ns
XMone_mod_clock3   one_mod_b        clock            one_mod_tail vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked nfets
XMone_mod_drop     one_mod_tail     one_mod_evaluate vss          vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked nfets
XMmod_in_n         mod_in           one_mod_b        vss          vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ prescaler's mod_in and wire
XMmod_in_p         mod_in           one_mod_b        vdd          vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18 ps=3.18  $ prescaler's mod_in and wire

* ---------------------------------------------------------------- cell 2
* two_mod also clocks the load flops.
XMtwo_toggle       two_up           two_b            vdd          vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ toggle pull-up
XMtwo_swallow1     two_swallow      two_mod_b        vdd          vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ swallow pull-up, stacked
XMtwo_swallow2     two_up           bit2_b           two_swallow  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ swallow pull-up, stacked
XMtwo_clock1       two_sample       one              two_up       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ stacked with the data pfets
XMtwo_down         two_sample       two_b            two_foot     vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ stacked nfets
XMtwo_hold         two_foot         two_mod_b        vss          vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ either keeps the cell low
XMtwo_bit          two_foot         bit2_b           vss          vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ either keeps the cell low
XMtwo_charge       two_evaluate     one              vdd          vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ precharge
XMtwo_sample       two_evaluate     two_sample       two_stack    vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ stacked nfets
XMtwo_clock2       two_stack        one              vss          vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ stacked nfets
XMtwo_pull         two_b            two_evaluate     vdd          vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ output up within 0.6 ns
XMtwo_clock3       two_b            one              two_tail     vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ stacked nfets
XMtwo_drop         two_tail         two_evaluate     vss          vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ stacked nfets
XMtwo_n            two              two_b            vss          vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ clocks cell 3
XMtwo_p            two              two_b            vdd          vdd  sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14  $ clocks cell 3
XMtwo_mod_up1      two_mod_up       two              vdd          vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ either pulls up
XMtwo_mod_up2      two_mod_up       three_mod        vdd          vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ either pulls up
XMtwo_mod_clock1   two_mod_sample   one              two_mod_up   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ stacked with the data pfets
XMtwo_mod_down1    two_mod_sample   two              two_mod_foot vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ stacked nfets
XMtwo_mod_down2    two_mod_foot     three_mod        vss          vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ stacked nfets
XMtwo_mod_charge   two_mod_evaluate one              vdd          vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ precharge
XMtwo_mod_sample   two_mod_evaluate two_mod_sample   two_mod_stack vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ stacked nfets
XMtwo_mod_clock2   two_mod_stack    one              vss          vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ stacked nfets
XMtwo_mod_pull     two_mod_b        two_mod_evaluate vdd          vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ output up within 0.6 ns
XMtwo_mod_clock3   two_mod_b        one              two_mod_tail vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ stacked nfets
XMtwo_mod_drop     two_mod_tail     two_mod_evaluate vss          vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ stacked nfets
XMload_n           two_mod          two_mod_b        vss          vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ six load flops' clocks, about 15 fF
XMload_p           two_mod          two_mod_b        vdd          vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ six load flops' clocks, about 15 fF

* ---------------------------------------------------------------- cell 3
* Used from 16 up (active3 = bit5 or bit4).
XMthree_toggle     three_up         three_b          vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ toggle pull-up
XMthree_swallow1   three_swallow    three_mod_b      vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ swallow pull-up, stacked
XMthree_swallow2   three_up         bit3_b           three_swallow vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ swallow pull-up, stacked
XMthree_off        three_up         active3          vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ held while the cell is unused
XMthree_clock1     three_sample     two              three_up     vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ stacked with the data pfets
XMthree_down       three_sample     three_b          three_foot   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMthree_hold       three_foot       three_mod_b      three_low    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ either keeps the cell low
XMthree_bit        three_foot       bit3_b           three_low    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ either keeps the cell low
XMthree_on         three_low        active3          vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ held while the cell is unused
XMthree_charge     three_evaluate   two              vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ precharge
XMthree_sample     three_evaluate   three_sample     three_stack  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMthree_clock2     three_stack      two              vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMthree_pull       three_b          three_evaluate   vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ minimum, 400 MHz at most
XMthree_clock3     three_b          two              three_tail   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMthree_drop       three_tail       three_evaluate   vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMthree_n          three            three_b          vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clocks cell 4 and the tap
XMthree_p          three            three_b          vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ clocks cell 4 and the tap
XMthree_mod_off    three_mod_up2    active3_b        vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked pfets
XMthree_mod_up1    three_mod_up     three            three_mod_up2 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked pfets
XMthree_mod_up2    three_mod_up     four_mod         three_mod_up2 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked pfets
XMthree_mod_clock1 three_mod_sample two              three_mod_up vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked pfets
XMthree_mod_down1  three_mod_sample three            three_mod_foot vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMthree_mod_down2  three_mod_foot   four_mod         vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMthree_mod_on     three_mod_sample active3_b        vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMthree_mod_charge three_mod_evaluate two              vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ precharge
XMthree_mod_sample three_mod_evaluate three_mod_sample three_mod_stack vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMthree_mod_clock2 three_mod_stack  two              vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMthree_mod_pull   three_mod_b      three_mod_evaluate vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ minimum
XMthree_mod_clock3 three_mod_b      two              three_mod_tail vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMthree_mod_drop   three_mod_tail   three_mod_evaluate vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMthree_mod_n      three_mod        three_mod_b      vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMthree_mod_p      three_mod        three_mod_b      vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum

* ---------------------------------------------------------------- cell 4
* Top cell: its mod input is high; used from 32 up (bit5).
XMfour_toggle      four_up          four_b           vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ toggle pull-up
XMfour_swallow1    four_swallow     four_mod_b       vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ swallow pull-up, stacked
XMfour_swallow2    four_up          bit4_b           four_swallow vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ swallow pull-up, stacked
XMfour_off         four_up          bit5             vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ held while the cell is unused
XMfour_clock1      four_sample      three            four_up      vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ stacked with the data pfets
XMfour_down        four_sample      four_b           four_foot    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMfour_hold        four_foot        four_mod_b       four_low     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ either keeps the cell low
XMfour_bit         four_foot        bit4_b           four_low     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ either keeps the cell low
XMfour_on          four_low         bit5             vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ held while the cell is unused
XMfour_charge      four_evaluate    three            vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ precharge
XMfour_sample      four_evaluate    four_sample      four_stack   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMfour_clock2      four_stack       three            vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMfour_pull        four_b           four_evaluate    vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ minimum, 200 MHz at most
XMfour_clock3      four_b           three            four_tail    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMfour_drop        four_tail        four_evaluate    vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMfour_n           four             four_b           vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMfour_p           four             four_b           vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum
XMfour_keep_n      four_b           four             vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, weak
XMfour_keep_p      four_b           four             vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, weak
XMfour_mod_up1     four_mod_up2     four             vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked pfets
XMfour_mod_up2     four_mod_up      bit5_b           four_mod_up2 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked pfets
XMfour_mod_clock1  four_mod_sample  three            four_mod_up  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked pfets
XMfour_mod_down1   four_mod_sample  four             vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMfour_mod_down2   four_mod_sample  bit5_b           vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMfour_mod_charge  four_mod_evaluate three            vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ precharge
XMfour_mod_sample  four_mod_evaluate four_mod_sample  four_mod_stack vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMfour_mod_clock2  four_mod_stack   three            vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMfour_mod_pull    four_mod_b       four_mod_evaluate vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ minimum
XMfour_mod_clock3  four_mod_b       three            four_mod_tail vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMfour_mod_drop    four_mod_tail    four_mod_evaluate vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMfour_mod_n       four_mod         four_mod_b       vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMfour_mod_p       four_mod         four_mod_b       vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum
XMfour_mod_keep_n  four_mod_b       four_mod         vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, weak
XMfour_mod_keep_p  four_mod_b       four_mod         vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, weak

* ---------------------------------------------------------------- load
* The load flops take modulus[5:0] on two_mod's rising edge, which comes
* after the out edge one before fb's (about 0.3 ns ahead of that edge at
* tt, 0.25 ns at ss). Cells 1 to 4 read their bits after it, the top cell
* last and at most 8 out cycles later, all before the next load. The
* prescaler's control flop reads p0 and mod_in on its sampling clock's
* rise about 0.47 ns after the out edge that raises fb and mod_in; p0
* settles 0.2 ns (tt) and 0.06 ns (ss) before that out edge and holds
* until the next load, at least four out cycles on. A modulus written
* after fb's rising edge k is loaded before edge k+1 and sets the cycle
* from edge k+1 to edge k+2.
XMload0_up         load0_up         modulus0         vdd          vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ minimum
XMload0_clock1     load0_sample     two_mod          load0_up     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ minimum
XMload0_down       load0_sample     modulus0         vss          vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ minimum
XMload0_charge     load0_evaluate   two_mod          vdd          vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ precharge
XMload0_sample     load0_evaluate   load0_sample     load0_stack  vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ stacked nfets
XMload0_clock2     load0_stack      two_mod          vss          vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ stacked nfets
XMload0_pull       bit0_b           load0_evaluate   vdd          vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ minimum
XMload0_clock3     bit0_b           two_mod          load0_tail   vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ stacked nfets
XMload0_drop       load0_tail       load0_evaluate   vss          vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ stacked nfets
XMload1_up         load1_up         modulus1         vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ minimum
XMload1_clock1     load1_sample     two_mod          load1_up     vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ minimum
XMload1_down       load1_sample     modulus1         vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMload1_charge     load1_evaluate   two_mod          vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ precharge
XMload1_sample     load1_evaluate   load1_sample     load1_stack  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMload1_clock2     load1_stack      two_mod          vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMload1_pull       bit1_b           load1_evaluate   vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ minimum
XMload1_clock3     bit1_b           two_mod          load1_tail   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMload1_drop       load1_tail       load1_evaluate   vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMload2_up         load2_up         modulus2         vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ minimum
XMload2_clock1     load2_sample     two_mod          load2_up     vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ minimum
XMload2_down       load2_sample     modulus2         vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMload2_charge     load2_evaluate   two_mod          vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ precharge
XMload2_sample     load2_evaluate   load2_sample     load2_stack  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMload2_clock2     load2_stack      two_mod          vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMload2_pull       bit2_b           load2_evaluate   vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ minimum
XMload2_clock3     bit2_b           two_mod          load2_tail   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMload2_drop       load2_tail       load2_evaluate   vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMload3_up         load3_up         modulus3         vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ minimum
XMload3_clock1     load3_sample     two_mod          load3_up     vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ minimum
XMload3_down       load3_sample     modulus3         vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMload3_charge     load3_evaluate   two_mod          vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ precharge
XMload3_sample     load3_evaluate   load3_sample     load3_stack  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMload3_clock2     load3_stack      two_mod          vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMload3_pull       bit3_b           load3_evaluate   vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ minimum
XMload3_clock3     bit3_b           two_mod          load3_tail   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMload3_drop       load3_tail       load3_evaluate   vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMload4_up         load4_up         modulus4         vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ minimum
XMload4_clock1     load4_sample     two_mod          load4_up     vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ minimum
XMload4_down       load4_sample     modulus4         vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMload4_charge     load4_evaluate   two_mod          vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ precharge
XMload4_sample     load4_evaluate   load4_sample     load4_stack  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMload4_clock2     load4_stack      two_mod          vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMload4_pull       bit4_b           load4_evaluate   vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ minimum
XMload4_clock3     bit4_b           two_mod          load4_tail   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMload4_drop       load4_tail       load4_evaluate   vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMload5_up         load5_up         modulus5         vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ minimum
XMload5_clock1     load5_sample     two_mod          load5_up     vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ minimum
XMload5_down       load5_sample     modulus5         vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMload5_charge     load5_evaluate   two_mod          vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ precharge
XMload5_sample     load5_evaluate   load5_sample     load5_stack  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMload5_clock2     load5_stack      two_mod          vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMload5_pull       bit5_b           load5_evaluate   vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ minimum
XMload5_clock3     bit5_b           two_mod          load5_tail   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMload5_drop       load5_tail       load5_evaluate   vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked nfets
XMbit5_n           bit5             bit5_b           vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMbit5_p           bit5             bit5_b           vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum
XMactive3_n1       active3          bit5_b           active3_foot vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMactive3_n2       active3_foot     bit4_b           vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMactive3_p1       active3          bit5_b           vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMactive3_p2       active3          bit4_b           vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMactive3_n        active3_b        active3          vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMactive3_p        active3_b        active3          vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum

* ---------------------------------------------------------------- p0
* Bit 0 straight from its load flop, settled over 0.5 ns ahead of the
* prescaler's read. A retime flop on fb's out edge leaves the path out
* edge -> one -> two_mod -> load flop a single out cycle, which tt missed.
XMp0_n             p0               bit0_b           vss          vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ prescaler's p and wire
XMp0_p             p0               bit0_b           vdd          vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18 ps=3.18  $ prescaler's p and wire

* ---------------------------------------------------------------- fb
* fb = one_mod's next value or one_mod, so fb rises on the same out edge as
* one_mod, whatever the modulus, and stays high two out cycles (1.25 ns).
XMfeedback_up1     feedback_series  one_b            vdd          vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ stacked pfets, 1.5x the nfets
XMfeedback_up2     feedback_up      two_mod_b        feedback_series vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ stacked pfets, 1.5x the nfets
XMfeedback_up3     feedback_up      one_mod_b        vdd          vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ holds fb a second out cycle
XMfeedback_clock1  feedback_sample  clock            feedback_up  vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ stacked with the data pfets
XMfeedback_down1   feedback_sample  one_b            feedback_foot vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ settles within 0.25 ns at ss
XMfeedback_down2   feedback_sample  two_mod_b        feedback_foot vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ settles within 0.25 ns at ss
XMfeedback_down3   feedback_foot    one_mod_b        vss          vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ settles within 0.25 ns at ss
XMfeedback_charge  feedback_evaluate clock            vdd          vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ precharge
XMfeedback_sample  feedback_evaluate feedback_sample  feedback_stack vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked nfets
XMfeedback_clock2  feedback_stack   clock            vss          vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked nfets
XMfeedback_pull    feedback         feedback_evaluate vdd          vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ output up within 0.3 ns
XMfeedback_clock3  feedback         clock            feedback_tail vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked nfets
XMfeedback_drop    feedback_tail    feedback_evaluate vss          vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked nfets
XMfb_a_n           fb_b             feedback         vss          vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ small load on the flop output
XMfb_a_p           fb_b             feedback         vdd          vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ small load on the flop output
XMfb_b_n           fb               fb_b             vss          vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ kit flop and 30 fF, 0.13 ns edges at ss
XMfb_b_p           fb               fb_b             vdd          vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58  $ kit flop and 30 fF, 0.13 ns edges at ss
XMtap_a_n          tap_b            three            vss          vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ small load on the cell output
XMtap_a_p          tap_b            three            vdd          vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ small load on the cell output
XMtap_b_n          tap              tap_b            vss          vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ kit flop and 30 fF, 0.13 ns edges at ss
XMtap_b_p          tap              tap_b            vdd          vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58  $ kit flop and 30 fF, 0.13 ns edges at ss

* ---------------------------------------------------------------- wire estimates
Cwire_clock   clock     vss  3f
Cwire_one     one       vss  2f
Cwire_two     two       vss  2f
Cwire_load    two_mod   vss  3f
Cwire_three   three     vss  2f
Cwire_fb      feedback  vss  1f

.ends mmd
