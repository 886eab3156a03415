Artoq model bench, oscillator phase response to charge kicks
* ============================================================================
* isf.sp  Oscillator tank under small differential charge kicks
* ============================================================================
* artoq/modelbench.py puts the corner's models, the cells, the temperature,
* the kick sources (Ikick_p into tank_p, Ikick_n out of tank_n) and these
* parameters ahead of this text: band and trim bits, control, kick (A peak
* of the start-up pulses), tstop and tmax.

* ---------------------------------------------------------------- supplies, bias and codes
Vdd       vdd        0          {vdd}
Vss       vss        0          0
Ven       en         0          {vdd}
Vamp0     amp0       0          0
Vamp1     amp1       0          {vdd}
Xbias     en ibias_vco ibias_drv ibias_div ibias_pd iref vmid vvar0 vvar1 vvar2
+         vset amp0 amp1 vdd vss bias
Riref     iref       0          28.8k
Vctrl     vctrl      0          {control}
Vband0    band0      0          {vdd*band0}
Vband1    band1      0          {vdd*band1}
Vband2    band2      0          {vdd*band2}
Vtrim0    trim0      0          {vdd*trim0}
Vtrim1    trim1      0          {vdd*trim1}
Vtrim2    trim2      0          {vdd*trim2}
Vtrim3    trim3      0          {vdd*trim3}

* ---------------------------------------------------------------- oscillator and its loads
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
save tank_p tank_n
tran 0.5p $&tstop 0 $&tmax
wrdata isf.txt v(tank_p) v(tank_n)
echo "isf done"
.endc

.end
