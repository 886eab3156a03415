* ============================================================================
* bias.spice  Constant-gm bias, V/R pump reference, dividers
* ============================================================================

.subckt bias en ibias_vco ibias_drv ibias_div ibias_pd iref vmid vvar0 vvar1 vvar2
+ vset amp0 amp1 vdd vss

* divider taps, fractions of vdd
* Each segment's body is shortened by its contact head (about 300 ohm at
* w=1), so the taps hold their ratios at every resistor corner. The set
* points put the detector's replica gate above vmid by 0.889 of the wanted
* amplitude less the rectifier's offset, as found on the detector bench. The
* varactor taps give 0.76, 1.27 and 1.70 V at 1.8 V.
.param rsq     = 325      rhead   = 299
.param rmid    = 36k      rvar    = 90k      rref    = 180k
.param tap0    = 0.4222   tap1    = 0.7056   tap2    = 0.9444
.param set0    = 0.1767   setstep = 0.02469
.param refpt   = 0.4      riref   = 28.55k

* enable
XMIp  enb    en     vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ slow edge into XMPt is harmless
XMIn  enb    en     vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum

* constant-gm core, 10 uA a branch
XMN1  vn     vn     vss    vss    sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58        $ unit, 10 uA
XMN2  vp     vn     ns     vss    sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   m=4  $ 4x the unit
XRs   ns     vss    vss    sky130_fd_pr__res_high_po   w=1    l=25.1                                        $ 8.5 kohm, core at 10.7 uA
XMP1  vn     vp     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58       $ unit, 10 uA
XMP2  vp     vp     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58       $ unit, 10 uA

* start-up
XMS1  st     enb    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak pull-up, about 1 uA
XMS2  st     vn     vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ outruns XMS1 once the core runs
XMS3  vp     st     vn     vss    sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ kick from vp into vn
XMS4  st     enb    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ holds XMS3 off when disabled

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

* sinks, 50 uA each
XMN5  nvco   vn     vss    vss    sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   m=5  $ 5 units
XMN6  ibias_vco vcn nvco   vss    sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58   m=5  $ cascode
XMN7  ndrv   vn     vss    vss    sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   m=5  $ 5 units
XMN8  ibias_drv vcn ndrv   vss    sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58   m=5  $ cascode

* sources, 50 uA and 10 uA
XMP5  pdiv   vp     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58  m=5  $ 5 units
XMP6  ibias_div vcp pdiv   vdd    sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58  m=5  $ cascode
XMP7  ppd    vp     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58       $ unit
XMP8  ibias_pd  vcp ppd    vdd    sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58       $ cascode

* divider supply
XMPt  vtop   enb    vdd    vdd    sky130_fd_pr__pfet_01v8     w=160  l=0.5  ad=46.4   as=46.4   pd=320.58 ps=320.58 $ 5 mV drop at 80 uA, long against off leakage

* vmid and set points
XRm0  vmid   vss    vss    sky130_fd_pr__res_high_po   w=1    l={(0.5*rmid-rhead)/rsq-0.247}                $ 9 kohm seen from vmid
XRm1  set0   vmid   vss    sky130_fd_pr__res_high_po   w=1    l={(set0*rmid-rhead)/rsq-0.247}               $ 0.35 V peak
XRm2  set1   set0   vss    sky130_fd_pr__res_high_po   w=1    l={(setstep*rmid-rhead)/rsq-0.247}            $ 50 mV steps
XRm3  set2   set1   vss    sky130_fd_pr__res_high_po   w=1    l={(setstep*rmid-rhead)/rsq-0.247}            $ 50 mV steps
XRm4  set3   set2   vss    sky130_fd_pr__res_high_po   w=1    l={(setstep*rmid-rhead)/rsq-0.247}            $ 50 mV steps
XRm5  vtop   set3   vss    sky130_fd_pr__res_high_po   w=1    l={((0.5-set0-3*setstep)*rmid-rhead)/rsq-0.247} $ rest of rmid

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

* varactor ladder
XRv0  vvar0  vss    vss    sky130_fd_pr__res_high_po   w=1    l={(tap0*rvar-rhead)/rsq-0.247}               $ 20 uA string
XRv1  vvar1  vvar0  vss    sky130_fd_pr__res_high_po   w=1    l={((tap1-tap0)*rvar-rhead)/rsq-0.247}        $ 20 uA string
XRv2  vvar2  vvar1  vss    sky130_fd_pr__res_high_po   w=1    l={((tap2-tap1)*rvar-rhead)/rsq-0.247}        $ 20 uA string
XRv3  vtop   vvar2  vss    sky130_fd_pr__res_high_po   w=1    l={((1-tap2)*rvar-rhead)/rsq-0.247}           $ 20 uA string

* pump reference, V/R
* The OTA holds 0.4 vdd across XRi, a res_high_po like the loop filter's,
* so the pump current times the filter resistor moves only with vdd.
XRr0  vref   vss    vss    sky130_fd_pr__res_high_po   w=1    l={(refpt*rref-rhead)/rsq-0.247}              $ 10 uA string, gates only
XRr1  vtop   vref   vss    sky130_fd_pr__res_high_po   w=1    l={((1-refpt)*rref-rhead)/rsq-0.247}          $ 10 uA string, gates only
XMT   otail  vp     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ half unit, 5 uA
XMI1  oa1    vx     otail  vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ input pair
XMI2  oa     vref   otail  vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ input pair
XML1  oa1    oa1    oload  vss    sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ load mirror
XML2  oa     oa1    oload  vss    sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ load mirror
XMLs  oload  en     vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ common to both loads, no offset
XCc   oa     vdd    sky130_fd_pr__cap_mim_m3_1  w=22   l=22                                                    $ 1 pF, dominant pole
* Disabled, the input pair conducts backwards from the pulled-up output, so
* the loads are cut off at their sources as well.
XMPo2 oa     en     vdd    vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ turns the pass devices off
XMR1  vx     oa     vdd    vdd    sky130_fd_pr__pfet_01v8     w=16   l=2    ad=4.64   as=4.64   pd=32.58 ps=32.58  $ gate near 0.5 V, in the OTA's range
XRi   vx     vss    vss    sky130_fd_pr__res_high_po   w=1    l={(riref-rhead)/rsq-0.247}                   $ 0.4 vdd over it gives 25 uA
XMR2  iref   oa     vdd    vdd    sky130_fd_pr__pfet_01v8     w=16   l=2    ad=4.64   as=4.64   pd=32.58 ps=32.58  $ copies XMR1, long for the drain offset

.ends bias
