* Artoq ripple bench, driver and drawn cell on a rippled supply
* ============================================================================
* ripple.sp  Edge shift from 10 mV supply ripple at 10 MHz
* ============================================================================
* Two copies of the driver and the drawn cell hang on one tank stand-in, fed
* as in the quadrature bench. Each copy has its own supply through the same
* bond, package and rail impedance, and only the rippled copy's source
* carries 10 mV peak at 10 MHz. The post script takes each output's rising
* edges in the rippled copy less the same edges in the clean one, over one
* ripple period, at a fixed vdd/2, and reports the worst of the four
* outputs. Start-up and the rail's own switching noise are common to both
* copies and cancel.

.param fout   = 3.2e9
.param period = {1/fout}
.param omega  = {6.283185307*fout}

* Tank, less the coil ends and both drivers' inputs
.param lcoil  = 3.715n
.param rcoil  = 7.47
.param wl     = {omega*lcoil}
.param cdrive = 18f
.param ctank  = {lcoil/(rcoil*rcoil + wl*wl) - 40f - 2*cdrive}

* Supply path, vdd and vss wires taken together
.param rsupply   = 0.5       $ bond wires, package and on-chip rail
.param lsupply   = 2n        $ two 1 mm bond wires at about 1 nH/mm
.param cdecouple = 100p      $ MOS decoupling beside the cell, own noise 0.7 mV pp at tt
.param rdecouple = 0.5       $ its channel, damps the 356 MHz bond resonance

* Ripple, passed whole to the rail below the bond resonance
.param fripple = 10e6
.param ripple  = 10m

* Tank, 0.45 V peak a side
xcoil_p  tank_p  0  coil
xcoil_n  tank_n  0  coil
ctank_p  tank_p  0  {ctank}
ctank_n  tank_n  0  {ctank}
btank    tank_n  tank_p  I = 0.45*rcoil*(1 + 3.9e-3*(temper - 27))
+        / ((rcoil*(1 + 3.9e-3*(temper - 27)))**2 + wl*wl) * sin(omega*time)

* Supply sources
vclean    source_clean    0  {vdd}
vrippled  source_rippled  0  sin({vdd} {ripple} {fripple})

* Clean supply path
rbond_clean        source_clean    bond_clean      {rsupply}
lbond_clean        bond_clean      rail_clean      {lsupply}
cdecouple_clean    rail_clean      damp_clean      {cdecouple}
rdecouple_clean    damp_clean      0               {rdecouple}

* Rippled supply path
rbond_rippled      source_rippled  bond_rippled    {rsupply}
lbond_rippled      bond_rippled    rail_rippled    {lsupply}
cdecouple_rippled  rail_rippled    damp_rippled    {cdecouple}
rdecouple_rippled  damp_rippled    0               {rdecouple}

* Clean copy
* Each copy's driver takes its current from a bias block on its own rail;
* the block's other outputs end on diodes like their receivers'.
xbias_clean    rail_clean ibias_vco_clean ibias_clean ibias_div_clean ibias_pd_clean iref_clean
+                vmid_clean vvar0_clean vvar1_clean vvar2_clean vset_clean 0 rail_clean rail_clean 0 bias
xload_vco_clean  ibias_vco_clean ibias_vco_clean rail_clean rail_clean sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_div_clean  ibias_div_clean ibias_div_clean 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_pd_clean   ibias_pd_clean  ibias_pd_clean  0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_ref_clean  iref_clean      iref_clean      0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdriver_clean    tank_p tank_n drive_p_clean drive_n_clean ibias_clean rail_clean 0 driver
xphases_clean    drive_p_clean drive_n_clean out_i_clean out_q_clean out_ib_clean out_qb_clean
+                rail_clean 0 phases
cdivide_p_clean  drive_p_clean  0  48f
cdivide_n_clean  drive_n_clean  0  48f
cload_i_clean    out_i_clean    0  20f
cload_q_clean    out_q_clean    0  20f
cload_ib_clean   out_ib_clean   0  20f
cload_qb_clean   out_qb_clean   0  20f

* Rippled copy
xbias_rippled    rail_rippled ibias_vco_rippled ibias_rippled ibias_div_rippled ibias_pd_rippled iref_rippled
+                vmid_rippled vvar0_rippled vvar1_rippled vvar2_rippled vset_rippled 0 rail_rippled rail_rippled 0 bias
xload_vco_rippled  ibias_vco_rippled ibias_vco_rippled rail_rippled rail_rippled sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_div_rippled  ibias_div_rippled ibias_div_rippled 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_pd_rippled   ibias_pd_rippled  ibias_pd_rippled  0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_ref_rippled  iref_rippled      iref_rippled      0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdriver_rippled    tank_p tank_n drive_p_rippled drive_n_rippled ibias_rippled rail_rippled 0 driver
xphases_rippled    drive_p_rippled drive_n_rippled out_i_rippled out_q_rippled out_ib_rippled
+                  out_qb_rippled rail_rippled 0 phases
cdivide_p_rippled  drive_p_rippled  0  48f
cdivide_n_rippled  drive_n_rippled  0  48f
cload_i_rippled    out_i_rippled    0  20f
cload_q_rippled    out_q_rippled    0  20f
cload_ib_rippled   out_ib_rippled   0  20f
cload_qb_rippled   out_qb_rippled   0  20f

* The ripple's onset has faded to 15 fs at tt and 50 fs at ss after 32
* cycles, so one ripple period and four cycles are kept after them
.options method=trap
.control
save v(out_i_clean) v(out_q_clean) v(out_ib_clean) v(out_qb_clean)
+    v(out_i_rippled) v(out_q_rippled) v(out_ib_rippled) v(out_qb_rippled)
+    v(rail_clean) v(rail_rippled)
tran 1p $&tstop $&tsave 6.25p
wrdata outputs.txt v(out_i_clean) v(out_q_clean) v(out_ib_clean) v(out_qb_clean)
+    v(out_i_rippled) v(out_q_rippled) v(out_ib_rippled) v(out_qb_rippled)
wrdata rails.txt v(rail_rippled)-v(rail_clean)
.endc
.csparam tsave = {32*period}
.csparam tstop = {36*period + 1/fripple}
.end
