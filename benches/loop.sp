* Artoq whole loop, transistor blocks, one corner
* ============================================================================
* loop.sp  Whole transistor loop from preset codes
* ============================================================================
* artoq/loopbench.py puts the corner's models, the cells, the top wiring and
* these parameters ahead of this text: tstop, tref (first reference edge),
* vstart (vctrl and the filter's zero node at t = 0), band and trim codes.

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

* Start at the preset lock voltage with the tank kicked
* At ff and -40 C gmin and source stepping once both failed and ngspice's
* transient fallback dropped the .ic values without an error (vctrl started
* at 0 V). The .nodeset gives the operating point its start near the .ic
* values, and artoq/loopbench.py fails a run whose vctrl at t = 0 is off.
.nodeset v(vctrl)={vstart} v(xpll.xfilter.zero)={vstart}
* The bank switches' inner nodes hang on 100 kOhm pulls; without a start
* on them the ff operating point fails both gmin and source stepping.
.nodeset v(xpll.xvco.inner0_p)=0 v(xpll.xvco.inner0_n)=0 v(xpll.xvco.inner1_p)=0
+        v(xpll.xvco.inner1_n)=0 v(xpll.xvco.inner2_p)=0 v(xpll.xvco.inner2_n)=0
.ic v(vctrl)={vstart} v(xpll.xfilter.zero)={vstart} v(xpll.tank_p)=5m v(xpll.tank_n)=-5m

* Phase flip-flops idle at t = 0
* The operating point can leave one kit flip-flop set, which would pump the
* filter until the first reference edge. Q follows the cell's node a_1108_47#.
.ic v(xpll.xpfd.xfup.a_1108_47#)=0 v(xpll.xpfd.xfup.a_1283_21#)={vdd}
.ic v(xpll.xpfd.xfdn.a_1108_47#)=0 v(xpll.xpfd.xfdn.a_1283_21#)={vdd}

* Only what the figures need, since every node of the loop over 0.5 us
* would take gigabytes; the tank for the cycle counts
.save v(ref) v(fb) v(vctrl) vsupply#branch v(xpll.tank_p) v(xpll.tank_n)

.csparam tstop={tstop}

* KLU took 63 steps a second on the 20 ns pilot against SPARSE's 44, run
* beside each other. It is not for .noise. bypass=1 saved no load time.
.options method=trap klu
.control
* wrdata's default precision merges time points a femtosecond apart
set numdgt=12
* The 6.25 ps cap sets every step, not the error control (with a 100 ps
* cap it takes 14 ps steps and rejects one in three). The trapezoidal rule
* slows the tank by (w h)^2 / 12, 0.13% or about 22 mV of vctrl here; a
* 3.125 ps cap shortened the pilot's feedback period by 0.1% and took twice
* the time. The cap is the lock voltage's accuracy and is not raised.
tran 1p $&tstop 0 6.25p
wrdata loop.txt v(ref) v(fb) v(vctrl) vsupply#branch v(xpll.tank_p)-v(xpll.tank_n)
rusage trantime
.endc
.end
