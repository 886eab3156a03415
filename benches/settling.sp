* Artoq settling run, fitted behavioural oscillator and dividers
* ============================================================================
* settling.sp  Reference phase step on the fitted behavioural loop
* ============================================================================
* artoq/loopbench.py puts the corner's models, the cells and these ahead of
* this text: tstop, tmax (the largest step), vstart (the fitted band's lock
* voltage), cvctrl (vctrl's capacitance less the drawn C2), start (rotor
* phase at t = 0), tuning and share (the varactors' tuning path), sharp
* (fb's edge, matched to the transistor divider's), the .func tuned(v) of
* the fitted band, the reference source ref_source, stepped by 50 ps, and
* vmarker on node marker.

* Supply and control
vsupply  vdd    0  {vdd}
venable  en     0  {vdd}
vhold    hold   0  0
vicp0    icp0   0  {vdd}
vicp1    icp1   0  0
vamp0    amp0   0  0
vamp1    amp1   0  {vdd}

* Reference behind 50 ohm
rreference  ref_source ref 50

* Step control
* vmarker repeats the unstepped reference and drives nothing. Its corners are
* breakpoints that keep the time step short where the fb edges fall after
* the step, as the reference's own corners do before it.
rmarker     marker 0 1k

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

* Fitted behavioural oscillator and dividers
xoscillator vctrl phase_cos phase_sin oscillator_fitted load={cvctrl} tuning={tuning} share={share}
+           start={start}
xdividers   phase_cos phase_sin fb tap vdd 0 dividers_model sharp={sharp}
cwire_fb    fb 0 6f

* Start in lock
.nodeset v(vctrl)={vstart} v(xfilter.zero)={vstart}
.ic v(vctrl)={vstart} v(xfilter.zero)={vstart}

* Phase flip-flops idle at t = 0
.ic v(xpfd.xfup.a_1108_47#)=0 v(xpfd.xfup.a_1283_21#)={vdd}
.ic v(xpfd.xfdn.a_1108_47#)=0 v(xpfd.xfdn.a_1283_21#)={vdd}

.csparam tstop={tstop}
.csparam tmax={tmax}
.save v(ref) v(fb) v(vctrl) vsupply#branch
* The transistor pump's charge sits in the pulse edges, which the default
* truncation check steps over: at ff and 20 ps steps the static offset after
* a step settled 12 ps away from the still run's. trtol=1 holds each edge to
* its own step and lets the quiet 9 ns of a cycle take 100 ps steps.
.options method=trap klu trtol=1
.control
* wrdata's default precision merges time points a femtosecond apart
set numdgt=12
tran 1p $&tstop 0 $&tmax
wrdata loop.txt v(ref) v(fb) v(vctrl) vsupply#branch
.endc
.end
