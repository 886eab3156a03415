* Artoq quadrature bench, driver, polyphase network and four buffers
* ============================================================================
* quadrature.sp  Tank-driven driver, network and buffers
* ============================================================================
* The oscillator is stood in for by its own tank: the two coils, the rest of
* the tank capacitance and a Norton current that sets 0.45 V peak a side at
* resonance. The current follows the coil's series resistance over
* temperature, as the amplitude loop would.

.param fout   = 3.2e9
.param period = {1/fout}
.param omega  = {6.283185307*fout}

* Tank, less the coil ends and the driver's input
.param lcoil  = 3.715n
.param rcoil  = 7.47
.param wl     = {omega*lcoil}
.param cdrive = 18f
.param ctank  = {lcoil/(rcoil*rcoil + wl*wl) - 40f - cdrive}

* Supply and bias
* The driver's current comes from the bias block, enabled from the start.
* Its other outputs end on diodes like their receivers'.
vsupply  vdd    0  {vdd}
xbias    vdd ibias_vco ibias ibias_div ibias_pd iref vmid vvar0 vvar1 vvar2 vset 0 vdd vdd 0 bias
xload_vco  ibias_vco ibias_vco vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_div  ibias_div ibias_div 0    0    sky130_fd_pr__nfet_01v8     w=4 l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
xload_pd   ibias_pd  ibias_pd  0    0    sky130_fd_pr__nfet_01v8     w=1 l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
xload_ref  iref      iref      0    0    sky130_fd_pr__nfet_01v8     w=2 l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58

* Tank, 0.45 V peak a side
xcoil_p  tank_p  0  coil
xcoil_n  tank_n  0  coil
ctank_p  tank_p  0  {ctank}
ctank_n  tank_n  0  {ctank}
btank    tank_n  tank_p  I = 0.45*rcoil*(1 + 3.9e-3*(temper - 27))
+        / ((rcoil*(1 + 3.9e-3*(temper - 27)))**2 + wl*wl) * sin(omega*time)

* Driver, network and buffers
xdriver   tank_p tank_n drive_p drive_n ibias vdd 0 driver
xphases   drive_p drive_n out_i out_q out_ib out_qb vdd 0 phases

* Divider input, its budget plus wire
cdivide_p  drive_p  0  48f
cdivide_n  drive_n  0  48f

* Multiplexer inputs
cload_i   out_i   0  20f
cload_q   out_q   0  20f
cload_ib  out_ib  0  20f
cload_qb  out_qb  0  20f

* The post script needs twelve rising edges, so fourteen settled cycles are kept
.options method=trap
.control
tran 1p $&tstop $&tsave 6.25p
wrdata outputs.txt v(out_i) v(out_q) v(out_ib) v(out_qb)
.endc
.csparam tstop = {48*period}
.csparam tsave = {34*period}
.end
