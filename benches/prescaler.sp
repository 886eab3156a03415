* Artoq prescaler bench, 2/3 count against a counter's commands
* ============================================================================
* prescaler.sp  prescaler driven as by the followers, commanded by flops
* ============================================================================
* Models, the bias block and the prescaler are put in front of this deck,
* the command nets in place of the '* commands' line and one transient a
* point in its control block, by benches/prescaler.py. The commands come
* from TSPC flops clocked by out, as the mmd's would: mod_in high one out
* cycle in four, p one of a count of five, so both moduli and every order
* of the two are met.

.param fin    = 3.2g
.param amp    = 0.19
.param common = 0.5

* ---------------------------------------------------------------- stimulus flop
* Positive-edge TSPC flop near the minimum size; q_b is dynamic.
.subckt stimulus_flop clock d q q_b vdd vss
XMfirst_p     first_p      d            vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ stacked pfets
XMfirst_c     first        clock        first_p      vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ stacked pfets
XMfirst_n     first        d            vss          vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum
XMsecond_c    second       clock        vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ precharge
XMsecond_n    second       first        second_n     vss  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1  ad=0.1885 as=0.1885 pd=1.88   ps=1.88    $ stacked nfets
XMsecond_c2   second_n     clock        vss          vss  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1  ad=0.1885 as=0.1885 pd=1.88   ps=1.88    $ stacked nfets
XMthird_p     q_b          second       vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ pull-up
XMthird_c     q_b          clock        third_n      vss  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1  ad=0.1885 as=0.1885 pd=1.88   ps=1.88    $ stacked nfets
XMthird_n     third_n      second       vss          vss  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1  ad=0.1885 as=0.1885 pd=1.88   ps=1.88    $ stacked nfets
XMq_n         q            q_b          vss          vss  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1  ad=0.1885 as=0.1885 pd=1.88   ps=1.88    $ output inverter
XMq_p         q            q_b          vdd          vdd  sky130_fd_pr__pfet_01v8     w=1.3  l=0.15 nf=1  ad=0.377  as=0.377  pd=3.18   ps=3.18    $ output inverter
.ends stimulus_flop

* ---------------------------------------------------------------- static gates
.subckt stimulus_nor a b y vdd vss
XMp_a         y_p          a            vdd          vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94   ps=3.94    $ stacked pfets
XMp_b         y            b            y_p          vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94   ps=3.94    $ stacked pfets
XMn_a         y            a            vss          vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum
XMn_b         y            b            vss          vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum
.ends stimulus_nor

.subckt stimulus_inverter a y vdd vss
XMn           y            a            vss          vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum
XMp           y            a            vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ pfet twice the nfet
.ends stimulus_inverter

* ---------------------------------------------------------------- supplies and bias
Vprescaler vddp   0  {vdd}
Vstimulus  vdds   0  {vdd}
Vbias      vddb   0  {vdd}
Ven        en     0  {vdd}
Vamp0      amp0   0  0
Vamp1      amp1   0  {vdd}
Xbias      en ibias_vco ibias_drv ibias_div ibias_pd iref vmid vvar0 vvar1 vvar2
+          vset amp0 amp1 vddb 0 bias
Vibias     ibias_div  ibias  0

* The other bias outputs into resistors near their loads' levels
Rvco       vddb   ibias_vco  5k
Rdriver    vddb   ibias_drv  5k
Rdetector  ibias_pd  0  20k
Riref      iref   0  28.8k

* ---------------------------------------------------------------- drive
* The followers' sources, near 0.5 V, through their 40 to 55 ohm output
* impedance; amp is the peak on each side.
Vdrive_p   drive_p  0  sin({common} {amp} {fin} 0 0 0)
Vdrive_n   drive_n  0  sin({common} {amp} {fin} 0 0 180)
Rsource_p  drive_p  in_p  50
Rsource_n  drive_n  in_n  50

* ---------------------------------------------------------------- commands
* Johnson pair (a, b) of period four; mod_in is a AND NOT b registered.
Xflop_a    out  b_b     a      a_b    vdds 0  stimulus_flop
Xflop_b    out  a       b      b_b    vdds 0  stimulus_flop
Xdecode    a_b  b       mod_d  vdds 0         stimulus_nor
Xflop_m    out  mod_d   mod_q  mod_qb vdds 0  stimulus_flop

* Self-starting count of five (x, y, z); p is x.
Xflop_x    out  x_d     x      x_b    vdds 0  stimulus_flop
Xflop_y    out  x       y      y_b    vdds 0  stimulus_flop
Xflop_z    out  y       z      z_b    vdds 0  stimulus_flop
Xnext      y    z       x_d    vdds 0         stimulus_nor

* Late copies through two inverters and 8 fF of wire, for the slow end of
* the commands' window (0.35 ns after out at ss)
Xlate_m1   mod_q   mod_1    vdds 0  stimulus_inverter
Xlate_m2   mod_1   mod_late vdds 0  stimulus_inverter
Xlate_p1   x       p_1      vdds 0  stimulus_inverter
Xlate_p2   p_1     p_late   vdds 0  stimulus_inverter
Cwire_m1   mod_1   0  5f
Cwire_p1   p_1     0  5f

* ---------------------------------------------------------------- prescaler
* commands

* ---------------------------------------------------------------- loads
* The stimulus's six flops on out (about 18 fF of gate) stand for the mmd's
* first cell and the retiming flop; the command nets' wire
Cwire_mod  mod_in   0  5f
Cwire_p    p        0  5f

.options method=trap

.control
* points
.endc

.end
