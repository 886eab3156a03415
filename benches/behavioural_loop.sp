* Artoq loop on behavioural oscillator and dividers
* ============================================================================
* behavioural_loop.sp  Loop sign and settling, behavioural oscillator
* ============================================================================
* artoq/behavioural.py puts the corner's models, the blocks and these
* parameters ahead of this text: tstop, tref, vstart, f0, gain, v0, sharp,
* drive.

* Supply and control
vsupply  vdd    0  {vdd}
venable  en     0  {vdd}
vhold    hold   0  0
vicp0    icp0   0  {vdd}
vicp1    icp1   0  0
vamp0    amp0   0  0
vamp1    amp1   0  {vdd}

* Reference, 50 ps edges behind 50 ohm
vreference  ref_source 0  pulse(0 {vdd} {tref-25p} 50p 50p 4.95n 10n)
rreference  ref_source ref 50

* Bias, phase detector, pump and filter on transistors
xbias    en ibias_vco ibias_drv ibias_div ibias_pd iref vmid vvar0 vvar1 vvar2
+        vset amp0 amp1 vdd 0 bias
xpfd     ref fb up upb dn dnb outside vdd 0 pfd
xpump    up upb dn dnb iref vctrl hold vmid icp0 icp1 vdd 0 chargepump
xfilter  vctrl vdd 0 loopfilter

* Loads the bias block sees in the loop
xsink_vco  ibias_vco ibias_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_drv  ibias_drv ibias_drv vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_div ibias_div ibias_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_pd  ibias_pd  ibias_pd  0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Behavioural oscillator and dividers
xoscillator vctrl phase_cos phase_sin oscillator_model f0={f0} gain={gain} v0={v0} start={start}
xdividers   phase_cos phase_sin fb tap vdd 0 dividers_model sharp={sharp} drive={drive}
cwire_fb    fb 0 6f
cwire_vctrl vctrl 0 {cvctrl}

.ic v(vctrl)={vstart} v(xfilter.zero)={vstart}

* Phase flip-flops idle at t = 0, as in the whole loop
.ic v(xpfd.xfup.a_1108_47#)=0 v(xpfd.xfup.a_1283_21#)={vdd}
.ic v(xpfd.xfdn.a_1108_47#)=0 v(xpfd.xfdn.a_1283_21#)={vdd}

.csparam tstop={tstop}
.save v(ref) v(fb) v(vctrl) vsupply#branch
.options method=trap klu
.control
* wrdata's default precision merges time points a femtosecond apart
set numdgt=12
tran 1p $&tstop 0 20p
wrdata loop.txt v(ref) v(fb) v(vctrl) vsupply#branch
.endc
.end
