* Artoq ten transistor cycles from lock
* ============================================================================
* cycles.sp  Whole transistor loop from lock, feedback 50 ps late
* ============================================================================
* artoq/loopbench.py puts the corner's models, the cells, the top wiring and
* these parameters ahead of this text: tstop, tref (first reference edge,
* 50 ps ahead of the first feedback edge), vzero (the lock voltage, on C1),
* vstart (on vctrl, the lock voltage less the oscillator's start-up kick),
* band and trim codes.

* Supply and control
vsupply  vdd    0  {vdd}
venable  en     0  {vdd}
vhold    hold   0  0
vband0   band0  0  {vdd*band0}
vband1   band1  0  {vdd*band1}
vband2   band2  0  {vdd*band2}
vtrim0   trim0  0  {vdd*trim0}
vtrim1   trim1  0  {vdd*trim1}
vtrim2   trim2  0  {vdd*trim2}
vtrim3   trim3  0  {vdd*trim3}
vicp0    icp0   0  {vdd}
vicp1    icp1   0  0
vamp0    amp0   0  0
vamp1    amp1   0  {vdd}

* Reference, 50 ps edges behind 50 ohm
vreference  ref_source 0  pulse(0 {vdd} {tref-25p} 50p 50p 4.95n 10n)
rreference  ref_source ref 50

xpll  ref out_i out_q out_ib out_qb fb tap high outside vctrl
+     band0 band1 band2 trim0 trim1 trim2 trim3 icp0 icp1 amp0 amp1 en en hold vdd 0 pll

* Multiplexer inputs
cload_i   out_i   0  20f
cload_q   out_q   0  20f
cload_ib  out_ib  0  20f
cload_qb  out_qb  0  20f

* Start at the lock voltage with the tank kicked
* As the tank's swing grows, the varactors' mean charge lifts vctrl by about
* 10 mV within 3 ns, which then drains into C1 over about 18 ns. vctrl
* starts that much low, so the oscillator runs at its lock frequency before
* the first reference edge.
.nodeset v(vctrl)={vstart} v(xpll.xfilter.zero)={vzero}
* The bank switches' inner nodes hang on 100 kOhm pulls; without a start
* on them the ff operating point fails both gmin and source stepping.
.nodeset v(xpll.xvco.inner0_p)=0 v(xpll.xvco.inner0_n)=0 v(xpll.xvco.inner1_p)=0
+        v(xpll.xvco.inner1_n)=0 v(xpll.xvco.inner2_p)=0 v(xpll.xvco.inner2_n)=0
.ic v(vctrl)={vstart} v(xpll.xfilter.zero)={vzero} v(xpll.tank_p)=5m v(xpll.tank_n)=-5m

* Phase flip-flops idle at t = 0
.ic v(xpll.xpfd.xfup.a_1108_47#)=0 v(xpll.xpfd.xfup.a_1283_21#)={vdd}
.ic v(xpll.xpfd.xfdn.a_1108_47#)=0 v(xpll.xpfd.xfdn.a_1283_21#)={vdd}

.save v(ref) v(fb) v(vctrl) vsupply#branch v(xpll.tank_p) v(xpll.tank_n)

.csparam tstop={tstop}
.options method=trap klu
.control
* wrdata's default precision merges time points a femtosecond apart
set numdgt=12
tran 1p $&tstop 0 6.25p
wrdata cycles.txt v(ref) v(fb) v(vctrl) vsupply#branch v(xpll.tank_p)-v(xpll.tank_n)
.endc
.end
