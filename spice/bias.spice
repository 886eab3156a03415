* ============================================================================
* bias.spice  Bandgap, PTAT tail, constant-gm, references, V/R pump current
* ============================================================================

.param vvar0_v = 0.70  vvar1_v = 1.20  vvar2_v = 1.65  vvar_slope = 0

.subckt bias en ibias_vco ibias_drv ibias_div ibias_pd iref vmid vvar0 vvar1 vvar2
+ vset amp0 amp1 vdd vss

* resistor lengths
* Each segment's body is shortened by its contact head (about 300 ohm at
* w=1), so the ladders hold their ratios at every resistor corner.
.param rsq     = 325      rhead   = 299

* core, 5 uA a branch
* rsplit across the single pnp takes 8% of its branch, which lifts the
* current's coefficient from 2.8e-3/K (PTAT over res_high_po) to 3.3e-3/K.
* rgap sets vbg flat over -40 to 105 C; divpt sets vmid to 0.9 V.
.param rptat   = 10.14k   rsplit  = 1.63meg
.param rgap    = 97.2k    rdiv    = 1.2meg    divpt   = 0.8276

* ladder A, vmid and set points, volts and amps
* The set points put the detector's replica gate above vmid by 0.889 of the
* wanted amplitude less the rectifier's offset, as found on the detector bench.
.param vtopa   = 1.45     vmid_v  = 0.9      ila     = 10u
.param set0_v  = 0.3181   step_v  = 0.04444

* ladder B, varactor biases
* iunit is a core branch at 27 C. A core copy J into a res_high_po R gives
* a slope J R tcore, tcore being the straight-line fit from -40 to 105 C on
* the bias bench. The ladder's own current stays ilb because the reference
* and the bottom segment carry the same slope. The ladder is drawn as
* copies of one 10 uA ladder in parallel, so its levels are those of one.
.param iunit   = 4.85u    tcore   = 3.34e-3  ilb     = 10u
.param rth     = 120k     kbase   = 1        copies  = 4
.param slope   = {vvar_slope*1e-3/tcore}
.param vthb    = {vvar0_v-slope}
.param rb0     = {vthb/ilb}
.param kref    = {slope/(rth*iunit)}
.param kbot    = {slope/(rb0*iunit)}

* pump reference
.param refpt   = 0.4      riref   = 28.55k   rref    = 180k

* enable
XMIp  enb    en     vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ slow edge into XMPt is harmless
XMIn  enb    en     vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum

* ---------------------------------------------------------------- bandgap core
* The amplifier holds qa and qb equal: the 8x pnp carries the branch's
* delta-Vbe across rptat. Both pnp collectors and bases are on vss.
XQ1   vss    vss    qa     sky130_fd_pr__pnp_05v5_W3p40L3p40                                                $ unit
XQ2   vss    vss    qc     sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8                                            $ 8 units, 54 mV delta-Vbe
XR1   qb     qc     vss    sky130_fd_pr__res_high_po   w=1    l={(rptat-rhead)/rsq-0.247}                   $ sets the branch current
XR2   qa     vss    vss    sky130_fd_pr__res_high_po   w=1    l={(rsplit-rhead)/rsq-0.247}                  $ lifts the coefficient to 3.3e-3/K
XMPa  qa     vgp    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ half unit, 5 uA
XMPb  qb     vgp    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ half unit, 5 uA

* core amplifier
* NMOS inputs, because qa is up to 0.84 V at -40 C and a PMOS pair's tail
* would not fit under 1.71 V. The mirror's diode is on the qb side.
XMA1  vgp    qa     ta     vss    sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ weak inversion, low Vgs
XMA2  a1     qb     ta     vss    sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ weak inversion, low Vgs
XMA3  a1     a1     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ load mirror
XMA4  vgp    a1     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ load mirror
XMA5  ta     np     vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ half of np, 2.5 uA
XCa   vgp    vdd    sky130_fd_pr__cap_mim_m3_1  w=11   l=11                                                    $ 0.25 pF, dominant pole; settles by 0.9 us at ss, -40 C

* core start-up
* With no current the amplifier has no tail and vgp floats; st pulls it down
* until the PTAT sink outruns the weak pull-up.
XMS1  st     enb    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak pull-up, about 1 uA
XMS2  st     np     vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ 5 uA once the core runs
XMS3  vgp    st     vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ pulls the core on
XMS4  st     enb    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ holds XMS3 off when disabled

* core off switches
XMGo  vgp    en     vdd    vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ clamps the core's gates
XMNp  np     enb    vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ clamps the PTAT sinks

* PTAT sink reference
XMPd  np     vgp    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ half unit, 5 uA
XMNd  np     np     vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ half unit, 5 uA

* bandgap voltage
* vbg is a pnp's Vbe plus the core current through rgap; rdiv takes vref
* off it at divpt.
XMPc  vbg    vgp    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ half unit, 5 uA
XR3   vbg    qg     vss    sky130_fd_pr__res_high_po   w=1    l={(rgap-rhead)/rsq-0.247}                    $ PTAT part of vbg
XQ3   vss    vss    qg     sky130_fd_pr__pnp_05v5_W3p40L3p40                                                $ unit
XRd1  vbg    vref   vss    sky130_fd_pr__res_high_po   w=1    l={((1-divpt)*rdiv-rhead)/rsq-0.247}          $ 1 uA divider
XRd2  vref   vss    vss    sky130_fd_pr__res_high_po   w=1    l={(divpt*rdiv-rhead)/rsq-0.247}              $ 1 uA divider

* ---------------------------------------------------------------- ladder A, vmid and set points
* The amplifier holds vmid on vref, so vmid is a low-impedance node and the
* taps above it are fixed fractions of a supply-independent voltage.
XMB1  ga     vref   tb     vss    sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ input pair
XMB2  b1     vmid   tb     vss    sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ input pair
XMB3  b1     b1     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ load mirror
XMB4  ga     b1     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ load mirror
XMB5  tb     np     vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ 5 uA, slews vtopa at 20 V/us
XMBp  vtopa  ga     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=10   l=0.5  ad=2.9    as=2.9    pd=20.58 ps=20.58  $ pass, 0.26 V across at 1.71 V
XCb   ga     vtopa  sky130_fd_pr__cap_mim_m3_1  w=11   l=11                                                    $ 0.25 pF Miller
XMBo  ga     en     vdd    vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ pass off when disabled
XRm0  vmid   vss    vss    sky130_fd_pr__res_high_po   w=1    l={(vmid_v/ila-rhead)/rsq-0.247}              $ 10 uA ladder
XRm1  set0   vmid   vss    sky130_fd_pr__res_high_po   w=1    l={(set0_v/ila-rhead)/rsq-0.247}              $ 0.35 V peak
XRm2  set1   set0   vss    sky130_fd_pr__res_high_po   w=1    l={(step_v/ila-rhead)/rsq-0.247}              $ 50 mV steps
XRm3  set2   set1   vss    sky130_fd_pr__res_high_po   w=1    l={(step_v/ila-rhead)/rsq-0.247}              $ 50 mV steps
XRm4  set3   set2   vss    sky130_fd_pr__res_high_po   w=1    l={(step_v/ila-rhead)/rsq-0.247}              $ 50 mV steps
XRm5  vtopa  set3   vss    sky130_fd_pr__res_high_po   w=1    l={((vtopa-vmid_v-set0_v-3*step_v)/ila-rhead)/rsq-0.247} $ rest of vtopa

* set point select
XMA0p amp0b  amp0   vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ minimum inverter
XMA0n amp0b  amp0   vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum inverter
XMA1p amp1b  amp1   vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ minimum inverter
XMA1n amp1b  amp1   vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum inverter
XMX0  sello  amp0   set0   vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ static, only leakage matters
XMX1  sello  amp0b  set1   vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ static
XMX2  selhi  amp0   set2   vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ static
XMX3  selhi  amp0b  set3   vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ static
XMX4  vset   amp1   sello  vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ static
XMX5  vset   amp1b  selhi  vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ static

* ---------------------------------------------------------------- ladder B, varactor biases
* vrb is a divider of vtopa with Thevenin level vthb and resistance rth plus
* kref core units; the amplifier holds tap0 on it. kbot units into tap0
* give the bottom segment the same slope, so the ladder current stays ilb.
* Each injection is a source less a sink, so either sign of the slope is
* set by m alone; m scales whole units, so the ratio holds across the kit's
* width bins, and a layout rounds it to the nearest quarter unit.
XRt1  vtopa  vrb    vss    sky130_fd_pr__res_high_po   w=1    l={(rth*vtopa/vthb-rhead)/rsq-0.247}          $ Thevenin rth
XRt2  vrb    vss    vss    sky130_fd_pr__res_high_po   w=1    l={(rth*vtopa/(vtopa-vthb)-rhead)/rsq-0.247}  $ Thevenin rth
XMJr  vrb    vgp    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   m={kbase+max(kref,0)} $ kbase plus kref units
XMKr  vrb    np     vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   m={kbase+max(-kref,0)} $ kbase less kref units
XMC1  gb     vrb    tc     vss    sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ input pair, tap0 as low as 0.68 V
XMC2  c1     tap0   tc     vss    sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ input pair
XMC3  c1     c1     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ load mirror
XMC4  gb     c1     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ load mirror
XMC5  tc     np     vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ 5 uA, slews tap2 at 20 V/us
XMCp  tap2   gb     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=10   l=0.5  ad=2.9    as=2.9    pd=20.58 ps=20.58  m={copies} mult={copies} $ one a copy, so gb and the amplifier's offset hold
XCc   gb     tap2   sky130_fd_pr__cap_mim_m3_1  w=11   l=11                                                    $ 0.25 pF Miller
XMCo  gb     en     vdd    vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ pass off when disabled
XRv2  tap2   tap1   vss    sky130_fd_pr__res_high_po   w=1    l={((vvar2_v-vvar1_v)/ilb-rhead)/rsq-0.247} m={copies} mult={copies} $ 4 x 10 uA
XRv1  tap1   tap0   vss    sky130_fd_pr__res_high_po   w=1    l={((vvar1_v-vvar0_v)/ilb-rhead)/rsq-0.247} m={copies} mult={copies} $ 4 x 10 uA
XRv0  tap0   vss    vss    sky130_fd_pr__res_high_po   w=1    l={(rb0-rhead)/rsq-0.247} m={copies} mult={copies} $ 4 x 10 uA plus the injection
XMJb  tap0   vgp    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   m={copies*(kbase+max(kbot,0))} mult={copies*(kbase+max(kbot,0))} $ kbase plus kbot units, each copy
XMKb  tap0   np     vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   m={copies*(kbase+max(-kbot,0))} mult={copies*(kbase+max(-kbot,0))} $ kbase less kbot units, each copy

* varactor bias filters
* The core's noise (0.6 uV/rtHz at 1 MHz at tt) reached the varactor gates
* above the loop bandwidth, so each tap is a 27 kHz low-pass. Its 6 us time
* constant would outlast calibration, so a switch shorts the 4 Mohm part
* after en until the timer runs out. rentry keeps the caps off the
* amplifier's loop. While shorted, the caps hang on the ladder's taps and
* only the top tap is driven, so the ladder runs at 4 x 10 uA: the lower
* caps charge through its segments, and an overshoot drains only through them.
* The gates draw no DC current, so the levels are the ladder's. rsqn is
* res_high_po's ohms a square at w=0.35, 7% above rsq.
.param rentry = 20k      rfilter = 4meg     rsqn = 348
.param timer_side = 31
XRe0  tap0   feed0  vss    sky130_fd_pr__res_high_po   w=1    l={(rentry-rhead)/rsq-0.247}                  $ isolates the amplifier from the cap
XRf0  feed0  vvar0  vss    sky130_fd_pr__res_high_po   w=0.35 l={rfilter*0.35/rsqn}                         $ 27 kHz with 1.46 pF
XMF0  feed0  fast   vvar0  vss    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ lvt, conducts at 0.7 V and ss, -40 C
XCf0  vvar0  vss    sky130_fd_pr__cap_mim_m3_1  w=27   l=27                                                    $ 1.46 pF
XRe1  tap1   feed1  vss    sky130_fd_pr__res_high_po   w=1    l={(rentry-rhead)/rsq-0.247}                  $ isolates the ladder from the cap
XRf1  feed1  vvar1  vss    sky130_fd_pr__res_high_po   w=0.35 l={rfilter*0.35/rsqn}                         $ 27 kHz with 1.46 pF
XMF1  feed1  release vvar1 vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ lvt, conducts at 1.2 V; off gate 0.5 V above
XCf1  vvar1  vss    sky130_fd_pr__cap_mim_m3_1  w=27   l=27                                                    $ 1.46 pF
XRe2  tap2   feed2  vss    sky130_fd_pr__res_high_po   w=1    l={(rentry-rhead)/rsq-0.247}                  $ isolates the amplifier from the cap
XRf2  feed2  vvar2  vss    sky130_fd_pr__res_high_po   w=0.35 l={rfilter*0.35/rsqn}                         $ 27 kHz with 1.46 pF
XMF2  feed2  release vvar2 vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ standard Vt: off gate only 60 mV above at 1.71 V
XCf2  vvar2  vss    sky130_fd_pr__cap_mim_m3_1  w=27   l=27                                                    $ 1.46 pF

* filter start-up timer
* A copy of the pump reference, 0.4 vdd over res_high_po, charges XCw from
* en, and the inverter's threshold is near half of vdd, so the length
* moves with the resistor and capacitor corners only, not with the supply
* or the constant-gm current. fast and release open every switch at once,
* after the taps settle and before the trim starts 1.5 us after en.
XMWc  timer  oa     vdd    vdd    sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ 1/16 of XMR1, 1.6 uA
XMWr  timer  enb    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ empties the timer when disabled
XCw   timer  vss    sky130_fd_pr__cap_mim_m3_1  w={timer_side} l={timer_side}                                   $ 1.9 pF, 0.85 us from en at tt
XMW1p fast   timer  vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ long, little current on the slow ramp
XMW1n fast   timer  vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ long, little current on the slow ramp
XMW2p release fast  vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ slow edge, channel charge back to the taps
XMW2n release fast  vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ slow edge, channel charge back to the taps

* ---------------------------------------------------------------- oscillator tail reference
* Eleven PTAT units, cascoded from the constant-gm generator. The core's
* noise on np (0.7 nA/rtHz at 1 MHz in the tail at ff) moved the tank's
* amplitude and so its frequency, so their gates sit behind a low-pass,
* shorted like the varactor filters until the timer runs out. np carries
* 5 uA, so a larger cap would hold the tail back when the trim starts.
XRq   np     quiet  vss    sky130_fd_pr__res_high_po   w=0.35 l={rfilter*0.35/rsqn}                         $ 22 kHz with 1.46 pF and the gates
XMFq  np     fast   quiet  vss    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ lvt, conducts at ss, -40 C
XCq   quiet  vss    sky130_fd_pr__cap_mim_m3_1  w=27   l=27                                                    $ 1.46 pF
XMN5  nvco   quiet  vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   m=11 $ 11 units, 50 uA with nvco below np
XMN6  ibias_vco vcn nvco   vss    sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58   m=5  $ cascode

* ---------------------------------------------------------------- constant-gm core, 10 uA a branch
XMN1  vn     vn     vss    vss    sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58        $ unit, 10 uA
XMN2  vp     vn     ns     vss    sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   m=4  $ 4x the unit
XRs   ns     vss    vss    sky130_fd_pr__res_high_po   w=1    l=25.1                                        $ 8.5 kohm, core at 10.7 uA
XMP1  vn     vp     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58       $ unit, 10 uA
XMP2  vp     vp     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58       $ unit, 10 uA

* start-up
XMU1  sg     enb    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak pull-up, about 1 uA
XMU2  sg     vn     vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ outruns XMU1 once the core runs
XMU3  vp     sg     vn     vss    sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ kick from vp into vn
XMU4  sg     enb    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ holds XMU3 off when disabled

* off switches
XMNo  vn     enb    vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ clamps the NMOS gates
XMPo  vp     en     vdd    vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ clamps the PMOS gates

* cascode gates
XMP3  vcn    vp     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ unit, 10 uA
XRcn  vcn    vcnd   vss    sky130_fd_pr__res_high_po   w=1    l=60                                        $ 0.2 V above a unit Vgs
XMN3  vcnd   vcnd   vss    vss    sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ unit
XMN4  vcp    vn     vss    vss    sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ unit, 10 uA
XRcp  vcpd   vcp    vss    sky130_fd_pr__res_high_po   w=1    l=60                                        $ 0.2 V below a unit Vgs
XMP4  vcpd   vcpd   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ unit

* driver sink, 50 uA
* From the pump reference, 0.4 vdd over res_high_po, whose spread is the
* resistor's and the supply's; a constant-gm copy moved 2.5 times over the
* corners and took the followers from 2.0 to 4.9 mA a side.
XMDc  nref   oa     vdd    vdd    sky130_fd_pr__pfet_01v8     w=6.4  l=2    ad=1.86   as=1.86   pd=14.18 ps=14.18  $ 0.4 of XMR1, 10 uA
XMDd  nref   nref   vss    vss    sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ unit, 10 uA
XMN7  ndrv   nref   vss    vss    sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   m=5 mult=5 $ 5 units
XMN8  ibias_drv vcn ndrv   vss    sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58   m=5 mult=5 $ cascode

* sources, 50 uA and 10 uA
XMP5  pdiv   vp     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58  m=5  $ 5 units
XMP6  ibias_div vcp pdiv   vdd    sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58  m=5  $ cascode
XMP7  ppd    vp     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58       $ unit
XMP8  ibias_pd  vcp ppd    vdd    sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58       $ cascode

* ---------------------------------------------------------------- pump reference, V/R
* The OTA holds 0.4 vdd across XRi, a res_high_po like the loop filter's,
* so the pump current times the filter resistor moves only with vdd.
XMPt  vtop   enb    vdd    vdd    sky130_fd_pr__pfet_01v8     w=20   l=0.5  ad=5.8    as=5.8    pd=40.58 ps=40.58  $ 1 mV drop at 10 uA, long against off leakage
XRr0  vpump  vss    vss    sky130_fd_pr__res_high_po   w=1    l={(refpt*rref-rhead)/rsq-0.247}              $ 10 uA string, gates only
XRr1  vtop   vpump  vss    sky130_fd_pr__res_high_po   w=1    l={((1-refpt)*rref-rhead)/rsq-0.247}          $ 10 uA string, gates only
XMT   otail  vp     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ half unit, 5 uA
XMI1  oa1    vx     otail  vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ input pair
XMI2  oa     vpump  otail  vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ input pair
XML1  oa1    oa1    oload  vss    sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ load mirror
XML2  oa     oa1    oload  vss    sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ load mirror
XMLs  oload  en     vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ common to both loads, no offset
XCo   oa     vdd    sky130_fd_pr__cap_mim_m3_1  w=22   l=22                                                    $ 1 pF, dominant pole
* Disabled, the input pair conducts backwards from the pulled-up output, so
* the loads are cut off at their sources as well.
XMPo2 oa     en     vdd    vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ turns the pass devices off
XMR1  vx     oa     vdd    vdd    sky130_fd_pr__pfet_01v8     w=16   l=2    ad=4.64   as=4.64   pd=32.58 ps=32.58  $ gate near 0.5 V, in the OTA's range
XRi   vx     vss    vss    sky130_fd_pr__res_high_po   w=1    l={(riref-rhead)/rsq-0.247}                   $ 0.4 vdd over it gives 25 uA
XMR2  iref   oa     vdd    vdd    sky130_fd_pr__pfet_01v8     w=16   l=2    ad=4.64   as=4.64   pd=32.58 ps=32.58  $ copies XMR1, long for the drain offset

.ends bias
