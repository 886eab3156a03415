Artoq bias block bench
* ============================================================================
* bias.sp  Bias outputs into loads, impedances, compliance and start-up
* ============================================================================
* The corner's model header and the block are placed at the marker by
* benches/bias.py, which also reads the measurements.

*@header

* Gear: trap leaves a 1% error in the tail current that only a breakpoint clears.
.options method=gear

* supply and controls
* en is high and the code is 10 for the operating point. In the transient
* en rises at 200 ns and the code steps from 00 to 11 after 1.2 us. The run
* goes on past the filter timer and to the band search, 2.7 us after en.
Vdd   vdd    0      {vdd}
Vdd2  vdd2   0      {vdd}
Ven   enin   0      dc {vdd}  pwl(0 0 200n 0 200.05n {vdd})
Va0   a0in   0      dc 0      pwl(0 0 1.2u 0 1.20005u {vdd} 1.35u {vdd} 1.35005u 0 1.5u 0 1.50005u {vdd})
Va1   a1in   0      dc {vdd}  pwl(0 0 1.35u 0 1.35005u {vdd})
Ren   enin   en     1k
Ra0   a0in   amp0   1k
Ra1   a1in   amp1   1k

* block under test
Xb    en ivco idrv idiv ipd iref vmid vvar0 vvar1 vvar2 vset amp0 amp1 vdd 0 bias

* receiving diodes
* PMOS diodes at vdd for the sinks, NMOS diodes for the sources, each
* behind a 0 V source that reads its current.
XLv   lv     lv     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58
Vmv   lv     ivco   0
XLd   ld     ld     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58
Vmd   ld     idrv   0
Vmi   idiv   li     0
XLi   li     li     0      0      sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
Vmp   ipd    lp     0
XLp   lp     lp     0      0      sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
Vmr   iref   lr     0
XLr   lr     lr     0      0      sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58

* source impedances
* One test current at a time is switched on by the control block.
Itest 0      vmid   dc 0 ac 1
Itv0  0      vvar0  dc 0 ac 0
Itv1  0      vvar1  dc 0 ac 0
Itv2  0      vvar2  dc 0 ac 0

* compliance copy
* A second instance drives its outputs into one swept source.
Xc    vdd2 cvco cdrv cdiv cpd cref cmid cvar0 cvar1 cvar2 cset 0 vdd2 vdd2 0 bias
Vout  vout   0      0.8
Vcv   vout   cvco   0
Vcd   vout   cdrv   0
Vci   cdiv   vout   0
Vcp   cpd    vout   0
Vcr   cref   vout   0

.control
set num_threads=1
set wr_singlescale

* operating point, en high
op
print i(vmv) i(vmd) i(vmi) i(vmp) i(vmr) i(vdd)
print v(ivco) v(idrv) v(idiv) v(ipd) v(iref) v(vmid) v(vvar0) v(vvar1) v(vvar2) v(vset)

* source impedances at 1 kHz
ac lin 1 1k 1k
let zmid = mag(v(vmid))
print zmid
alter Itest acmag=0
alter Itv0 acmag=1
ac lin 1 1k 1k
let zvar0 = mag(v(vvar0))
print zvar0
alter Itv0 acmag=0
alter Itv1 acmag=1
ac lin 1 1k 1k
let zvar1 = mag(v(vvar1))
print zvar1
alter Itv1 acmag=0
alter Itv2 acmag=1
ac lin 1 1k 1k
let zvar2 = mag(v(vvar2))
print zvar2
alter Itv2 acmag=0

* compliance over each receiving node's range
dc vout 0.2 1.7 0.01
wrdata compliance.txt i(vcv) i(vcd) i(vci) i(vcp) i(vcr)

* start-up from en rising, then the set point codes and the filter timer
tran 0.1n 3.0u 0 1n
meas tran off_idd   avg i(vdd)    from=150n  to=195n
meas tran on_idd    avg i(vdd)    from=1.1u  to=1.2u
meas tran fin_vco   avg i(vmv)    from=1.1u  to=1.2u
meas tran fin_drv   avg i(vmd)    from=1.1u  to=1.2u
meas tran fin_div   avg i(vmi)    from=1.1u  to=1.2u
meas tran fin_pd    avg i(vmp)    from=1.1u  to=1.2u
meas tran fin_ref   avg i(vmr)    from=1.1u  to=1.2u
meas tran fin_mid   avg v(vmid)   from=1.1u  to=1.2u
meas tran fin_var0  avg v(vvar0)  from=1.1u  to=1.2u
meas tran fin_var1  avg v(vvar1)  from=1.1u  to=1.2u
meas tran fin_var2  avg v(vvar2)  from=1.1u  to=1.2u
meas tran set_00    avg v(vset)   from=1.15u to=1.2u
meas tran set_01    avg v(vset)   from=1.3u  to=1.35u
meas tran set_10    avg v(vset)   from=1.45u to=1.5u
meas tran set_11    avg v(vset)   from=1.6u  to=1.65u

* filter timer, and each filter's offset from its tap at the band search
meas tran timer_fast    when v(xb.fast)=vdd/2    fall=1
meas tran timer_release when v(xb.release)=vdd/2 rise=1
let offset0 = v(vvar0) - v(xb.tap0)
meas tran held0 find offset0 at=2.9u
let offset1 = v(vvar1) - v(xb.tap1)
meas tran held1 find offset1 at=2.9u
let offset2 = v(vvar2) - v(xb.tap2)
meas tran held2 find offset2 at=2.9u
wrdata startup.txt i(vmv) i(vmd) i(vmi) i(vmp) i(vmr) v(vmid) v(vvar0) v(vvar1) v(vvar2) v(vset)
.endc

.end
