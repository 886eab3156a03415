Artoq model bench, filter impedance, vctrl node and tuning path
* ============================================================================
* node.sp  Filter impedance, vctrl node capacitance, varactor slice admittance
* ============================================================================
* artoq/modelbench.py puts the corner's models, the cells, the temperature,
* the vctrl wire load of spice/pll.spice and the band and trim bits ahead of
* this text.
* The filter sits alone on its own node. Everything else on vctrl is here:
* the oscillator with its loads, fed by the bias block, and the idle pump.
* Each varactor slice's bias reaches it through a 0 V source, so its
* admittance and the gate's response to vctrl are taken with the bias
* block's own output impedance in the path.

* ---------------------------------------------------------------- filter alone
Vfilter   filter_node 0       dc 0.9 ac 0
Xfilter   filter_node vdd vss loopfilter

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

* ---------------------------------------------------------------- vctrl and the slices' bias
Vnode     vctrl      0          dc 0.9 ac 0
Vslice0   vvar0      slice0     dc 0 ac 0
Vslice1   vvar1      slice1     dc 0 ac 0
Vslice2   vvar2      slice2     dc 0 ac 0

* ---------------------------------------------------------------- oscillator, its loads and the idle pump
Xvco      tank_p tank_n vctrl band0 band1 band2 trim0 trim1 trim2 trim3 ibias_vco
+         slice0 slice1 slice2 vmid en vdd vss vco
Xcoil_p   tank_p vss coil
Xcoil_n   tank_n vss coil
Xdriver   tank_p tank_n drive_p drive_n ibias_drv vdd vss driver
Xdivide2  drive_p drive_n half ibias_div vdd vss divide2
Xpeak     tank_p tank_n vset ibias_pd high vmid en vdd vss peakdetector
Cdrive_p  drive_p    0          8f
Cdrive_n  drive_n    0          8f
Chalf     half       0          4f
Xpump     0 vdd 0 vdd iref vctrl hold vmid icp0 icp1 vdd vss chargepump

.options method=trap

.control
set num_threads=1
op
print v(vmid) v(vvar0) v(vvar1) v(vvar2)

* Filter admittance
alter Vfilter ac = 1
ac dec 20 1k 1g
wrdata filter.txt -i(Vfilter)
destroy all
alter Vfilter ac = 0

* vctrl node, and each slice's gate response, at each control voltage
compose levels values 0.54 0.9 1.26
let k = 0
while k lt 3
  let level = levels[k]
  alter Vnode dc = $&level
  alter Vnode ac = 1
  ac dec 20 100k 1g
  wrdata node$&k -i(Vnode) v(xvco.var0_p) v(xvco.var1_p) v(xvco.var2_p)
  destroy all
  alter Vnode ac = 0

  * Slice admittances, vctrl held
  alter Vslice0 ac = 1
  ac dec 20 100k 1g
  wrdata slice0_$&k i(Vslice0) v(slice0)
  destroy all
  alter Vslice0 ac = 0
  alter Vslice1 ac = 1
  ac dec 20 100k 1g
  wrdata slice1_$&k i(Vslice1) v(slice1)
  destroy all
  alter Vslice1 ac = 0
  alter Vslice2 ac = 1
  ac dec 20 100k 1g
  wrdata slice2_$&k i(Vslice2) v(slice2)
  destroy all
  alter Vslice2 ac = 0
  let k = k + 1
end
echo "node done"
.endc

.end
