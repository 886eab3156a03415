* Artoq phase detector with its pump and filter, fb offsets over ten cycles
* ============================================================================
* pfd.sp  PFD pulses, reset overlap, skew and phase window
* ============================================================================
* benches/pump.py puts the corner's models, the cells, the blocks and the
* parameter vstart (vctrl at t = 0) ahead of this text. For the PFD's own CPU
* time it puts in, instead of the pump and filter, stand-ins that keep only
* the switches' gate load.
* The reference rises at 2 ns + 10 ns k. The feedback's offsets for k = 0 to 9
* are 0, 0, +100 ps, -100 ps, +0.5 ns, 0, +2 ns, 0, -2 ns and 0 (late is
* positive, so it gives an up pulse).

* Supply, bias and codes
vsupply  vdd   0  {vdd}
vmid     vmid  0  {vdd/2}
vhold    hold  0  0
vicp0    icp0  0  {vdd}
vicp1    icp1  0  0
iref     vdd   iref  25u

* Reference, 50 ps edges behind 1 kOhm into a kit inverter
vref_source  ref_source 0  pulse({vdd} 0 1.975n 50p 50p 4.95n 10n)
rref         ref_source ref_gate 1k
xref_driver  ref_gate 0 0 vdd vdd ref sky130_fd_sc_hd__inv_1

* Feedback, same edges, falling source edges at the offsets above
vfb_source   fb_source 0  pwl(
+  0        {vdd}  1.975n   {vdd}  2.025n   0  6.975n   0  7.025n   {vdd}
+  11.975n  {vdd}  12.025n  0      16.975n  0  17.025n  {vdd}
+  22.075n  {vdd}  22.125n  0      27.075n  0  27.125n  {vdd}
+  31.875n  {vdd}  31.925n  0      36.875n  0  36.925n  {vdd}
+  42.475n  {vdd}  42.525n  0      47.475n  0  47.525n  {vdd}
+  51.975n  {vdd}  52.025n  0      56.975n  0  57.025n  {vdd}
+  63.975n  {vdd}  64.025n  0      68.975n  0  69.025n  {vdd}
+  71.975n  {vdd}  72.025n  0      76.975n  0  77.025n  {vdd}
+  79.975n  {vdd}  80.025n  0      84.975n  0  85.025n  {vdd}
+  91.975n  {vdd}  92.025n  0      96.975n  0  97.025n  {vdd} )
rfb          fb_source fb_gate 1k
xfb_driver   fb_gate 0 0 vdd vdd fb sky130_fd_sc_hd__inv_1

xpfd  ref fb up upb dn dnb outside vdd 0 pfd

* Wire estimates of the top wiring
cwire_up   up   0  4f
cwire_upb  upb  0  4f
cwire_dn   dn   0  4f
cwire_dnb  dnb  0  4f

xpump    up upb dn dnb iref pump_out hold vmid icp0 icp1 vdd 0 chargepump
vsense   pump_out vctrl 0
xfilter  vctrl vdd 0 loopfilter
.ic v(vctrl)={vstart} v(xfilter.zero)={vstart}

.options method=trap
.control
tran 1p 100n 0 6.25p
wrdata pfd.txt v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(outside) i(vsense)
rusage time traniter tranpoints
.endc
.end
