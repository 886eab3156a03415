Artoq model bench, vctrl node charge with the oscillator running
* ============================================================================
* charge.sp  Charge taken by vctrl for a step, the oscillator running
* ============================================================================
* artoq/modelbench.py puts the corner's models, the cells, the temperature,
* the vctrl wire load of spice/pll.spice and these parameters ahead of this
* text: band and trim bits, level (vctrl, V), step (V), rise (start of the
* step, s), tstop, kick (A peak of the start-up pulses) and tmax.
* Everything on vctrl but the filter is here: the oscillator running with
* its tank loads, fed by the bias block, and the idle pump.

* ---------------------------------------------------------------- supplies, bias and codes
Vdd       vdd        0          {vdd}
Vss       vss        0          0
Ven       en         0          {vdd}
Vhold     hold       0          0
Vamp0     amp0       0          0
Vamp1     amp1       0          {vdd}
Vicp0     icp0       0          {vdd}
Vicp1     icp1       0          0
Vband0    band0      0          {vdd*band0}
Vband1    band1      0          {vdd*band1}
Vband2    band2      0          {vdd*band2}
Vtrim0    trim0      0          {vdd*trim0}
Vtrim1    trim1      0          {vdd*trim1}
Vtrim2    trim2      0          {vdd*trim2}
Vtrim3    trim3      0          {vdd*trim3}
Xbias     en ibias_vco ibias_drv ibias_div ibias_pd iref vmid vvar0 vvar1 vvar2
+         vset amp0 amp1 vdd vss bias

* ---------------------------------------------------------------- vctrl, stepped over 1 ns
Vnode     vctrl      0          pwl(0 {level} {rise} {level} {rise+1n} {level+step})

* ---------------------------------------------------------------- oscillator, its loads and the idle pump
Xvco      tank_p tank_n vctrl band0 band1 band2 trim0 trim1 trim2 trim3 ibias_vco
+         vvar0 vvar1 vvar2 vmid en vdd vss vco
Xcoil_p   tank_p vss coil
Xcoil_n   tank_n vss coil
Xdriver   tank_p tank_n drive_p drive_n ibias_drv vdd vss driver
Xdivide2  drive_p drive_n half ibias_div vdd vss divide2
Xpeak     tank_p tank_n vset ibias_pd high vmid en vdd vss peakdetector
Cdrive_p  drive_p    0          8f
Cdrive_n  drive_n    0          8f
Chalf     half       0          4f
Xpump     0 vdd 0 vdd iref vctrl hold vmid icp0 icp1 vdd vss chargepump

* ---------------------------------------------------------------- start-up kick
* The oscillator bench's differential start, a few cycles from the amplitude
Istart_p  0          tank_p     pulse(0 {kick} 0 10p 10p 0 1)
Istart_n  tank_n     0          pulse(0 {kick} 0 10p 10p 0 1)

* With bank unit 2 on at ff and -40 C the operating point fails gmin and
* source stepping, and the transient fallback crawls for minutes, unless
* that unit's switch nodes start near ground.
.nodeset v(xvco.inner2_p)=0 v(xvco.inner2_n)=0 v(xvco.level2)=0
.options method=trap
.csparam tstop={tstop}
.csparam tmax={tmax}

.control
set num_threads=1
save tank_p tank_n vnode#branch
tran 1p $&tstop 0 $&tmax
wrdata charge.txt vnode#branch v(tank_p) v(tank_n)
echo "charge done"
.endc

.end
