* Artoq vctrl node capacitance, oscillator running
* ============================================================================
* vctrl_node.sp  Charge taken by vctrl for a 10 mV step
* ============================================================================
* artoq/loopbench.py puts the corner's models, the cells and these
* parameters ahead of this text: vnode (vctrl before the step), vstep (10
* mV, or 0 for the run it is compared with), band and trim codes.
* Everything on vctrl but the filter is here: the oscillator with its tank
* loads, the idle pump and the wire.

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

* Pump idle, as between PFD pulses
vup      up     0  0
vupb     upb    0  {vdd}
vdn      dn     0  0
vdnb     dnb    0  {vdd}

* vctrl, stepped up over 1 ns at 40 ns
vnode    vctrl  0  pwl(0 {vnode} 40n {vnode} 41n {vnode+vstep})

xbias    en ibias_vco ibias_drv ibias_div ibias_pd iref vmid vvar0 vvar1 vvar2
+        vset amp0 amp1 vdd 0 bias
xvco     tank_p tank_n vctrl band0 band1 band2 trim0 trim1 trim2 trim3 ibias_vco
+        vvar0 vvar1 vvar2 vmid en vdd 0 vco
xcoil_p  tank_p 0 coil
xcoil_n  tank_n 0 coil
xdriver  tank_p tank_n drive_p drive_n ibias_drv vdd 0 driver
xdivide2 drive_p drive_n half ibias_div vdd 0 divide2
xpeak    tank_p tank_n vset ibias_pd high vmid en vdd 0 peakdetector
xpump    up upb dn dnb iref vctrl hold vmid icp0 icp1 vdd 0 chargepump
cwire    vctrl 0 10f

* Next stages of the driver and divider
cdrive_p drive_p 0 8f
cdrive_n drive_n 0 8f
chalf    half    0 4f
xload    half fb tap vdd 0 divide16

.ic v(tank_p)=5m v(tank_n)=-5m

* The charge is taken against a run without the step, by artoq/loopbench.py:
* the oscillator's start-up still moves the varactors' mean charge, and the
* tank's harmonics on the source current need averaging over many cycles.
.save vnode#branch
.options method=trap klu
.control
tran 2p 100n 0 5p
wrdata node.txt vnode#branch
.endc
.end
