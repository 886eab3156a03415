Artoq model bench, PFD, pump and filter in lock
* ============================================================================
* pfd.sp  PFD, pump, filter and bias in lock, control ripple
* ============================================================================
* artoq/modelbench.py puts the corner's models, the cells, the vctrl wire
* load of spice/pll.spice, the temperature and these parameters ahead of
* this text: vstart (vctrl at t = 0), offset (feedback late, s) and tstop.
* The oscillator sits on vctrl disabled, as the load of its varactors, wells
* and bias resistors; its tank carries no swing here.

* ---------------------------------------------------------------- supplies, bias and codes
Vdd       vdd        0          {vdd}
Vss       vss        0          0
Ven       en         0          {vdd}
Voff      off        0          0
Vhold     hold       0          0
Vamp0     amp0       0          0
Vamp1     amp1       0          {vdd}
Vicp0     icp0       0          {vdd}
Vicp1     icp1       0          0
Xbias     en ibias_vco ibias_drv ibias_div ibias_pd iref vmid vvar0 vvar1 vvar2
+         vset amp0 amp1 vdd vss bias
XLdrv     ibias_drv ibias_drv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=5
XLdiv     ibias_div ibias_div vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
XLpd      ibias_pd ibias_pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- reference and feedback
* 50 ps source edges behind 1 kOhm into a kit inverter, so the PFD sees a
* logic gate's edges
Vref_source  ref_source 0  pulse({vdd} 0 {2n-25p} 50p 50p 4.95n 10n)
Rref         ref_source ref_gate 1k
Xref_driver  ref_gate 0 0 vdd vdd ref sky130_fd_sc_hd__inv_1
Vfb_source   fb_source  0  pulse({vdd} 0 {2n-25p+offset} 50p 50p 4.95n 10n)
Rfb          fb_source  fb_gate 1k
Xfb_driver   fb_gate 0 0 vdd vdd fb sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- PFD, pump, filter and the oscillator's load
Xpfd      ref fb up upb dn dnb outside vdd vss pfd
Xpump     up upb dn dnb iref pump_out hold vmid icp0 icp1 vdd vss chargepump
Vsense    pump_out   vctrl      0
Xfilter   vctrl vdd vss loopfilter
Xvco      tank_p tank_n vctrl off off off off off off off ibias_vco
+         vvar0 vvar1 vvar2 vmid off vdd vss vco
Xcoil_p   tank_p vss coil
Xcoil_n   tank_n vss coil

.ic v(vctrl)={vstart} v(xfilter.zero)={vstart}

.options method=trap
.csparam tstop={tstop}

.control
set num_threads=1
save up dn vctrl i(Vsense)
tran 1p $&tstop 0 6.25p
wrdata pfd.txt v(up) v(dn) v(vctrl) i(Vsense)
echo "pfd done"
.endc

.end
