Artoq peak detector bench
* ============================================================================
* peakdetector.sp  Trip amplitude, settling and input load
* ============================================================================
* The corner's model header and the blocks are placed at the marker by
* benches/bias.py, which also sets the code and the two amplitudes.

*@header

.options method=trap
.param code = 2
.param alow = 0.40   ahigh = 0.50

* supplies and controls
* The bias runs from the operating point on, since its references take
* about 0.6 us to settle at -40 C; the detector is enabled at 250 ns. The
* tank is still for the operating point.
Vdd   vdd    0      {vdd}
Vddp  vddp   0      {vdd}
Ven   enin   0      dc {vdd}
Vpe   pein   0      dc {vdd}  pwl(0 0 250n 0 250.05n {vdd})
Va0   a0in   0      {vdd*(code-2*floor(code/2))}
Va1   a1in   0      {vdd*floor(code/2)}
Ren   enin   en     1k
Rpe   pein   pe     1k
Ra0   a0in   amp0   1k
Ra1   a1in   amp1   1k

* bias with receiving diodes
Xb    en ivco idrv idiv ipd iref vmid vvar0 vvar1 vvar2 vset amp0 amp1 vdd 0 bias
XLv   ivco   ivco   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58
XLd   idrv   idrv   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58
XLi   idiv   idiv   0      0      sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
XLr   iref   iref   0      0      sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58

* block under test
Xp    tank_p tank_n vset ipd high vmid pe vddp 0 peakdetector
Chigh high   0      5f                                                      $ logic input and wire

* tank drive
* Steps of the source amplitude test settling, the two ramps find the trip
* point from each side. Each side is driven through 1 kohm, and the 0 V
* sources read the input current.
Vamp  amp    0      pwl(0 {ahigh} 350n {ahigh} 350.05n {alow} 450n {alow} 450.05n {ahigh}
+                       550n {ahigh} 800n {alow} 1050n {ahigh})
Bsp   sp     0      V = v(amp)*sin(2*pi*3.2e9*time)
Bsn   sn     0      V = -v(amp)*sin(2*pi*3.2e9*time)
Rp    sp     xp     1k
Rn    sn     xn     1k
Vip   xp     tank_p dc 0 ac 1
Vin   xn     tank_n dc 0 ac 1 180

* input current against the tank voltage, one side
Bic   ic     0      V = i(vip)*cos(2*pi*3.2e9*time)
Bis   is     0      V = i(vip)*sin(2*pi*3.2e9*time)
Bvc   vc     0      V = v(tank_p)*cos(2*pi*3.2e9*time)
Bvs   vs     0      V = v(tank_p)*sin(2*pi*3.2e9*time)

.control
set num_threads=1

* small-signal input admittance
op
ac lin 1 3.2G 3.2G
let cin_small = imag(i(vip)/v(tank_p))/(2*pi*3.2e9)
print cin_small

* steps and ramps
tran 0.5n 1.05u 0 6.25p
meas tran y_ic      avg v(ic)       from=300n  to=350n
meas tran y_is      avg v(is)       from=300n  to=350n
meas tran y_vc      avg v(vc)       from=300n  to=350n
meas tran y_vs      avg v(vs)       from=300n  to=350n
meas tran tank_high max v(tank_p)   from=340n  to=350n
meas tran idd_off   avg i(vddp)     from=200n  to=245n
meas tran idd_on    avg i(vddp)     from=300n  to=350n
meas tran hold_min  min v(xp.hold)  from=250n  to=1.05u
linearize v(high)
set wr_singlescale
wrdata high.txt v(high)
.endc

.end
