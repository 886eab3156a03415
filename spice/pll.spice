* ============================================================================
* pll.spice  Top wiring of the Artoq PLL
* ============================================================================
* Included by the decks, not listed as a cell. Wire loads are estimates for
* the longer nets between blocks, which are not drawn; the drawn cell
* phases brings its own wiring, extracted, so none of its nets has one
* here but drive_p and drive_n, whose estimate is the wire from the
* followers to the divider and to the cell's edge.

.subckt pll ref out_i out_q out_ib out_qb fb tap high outside vctrl
+ band0 band1 band2 trim0 trim1 trim2 trim3 icp0 icp1 amp0 amp1 en oscillator_enable hold vdd vss

* Bias
xbias     en ibias_vco ibias_drv ibias_div ibias_pd iref vmid vvar0 vvar1 vvar2
+         vset amp0 amp1 vdd vss bias

* Oscillator and its coils
xvco      tank_p tank_n vctrl band0 band1 band2 trim0 trim1 trim2 trim3 ibias_vco
+         vvar0 vvar1 vvar2 vmid oscillator_enable vdd vss vco
xcoil_p   tank_p vss coil
xcoil_n   tank_n vss coil

* Four phases
xdriver   tank_p tank_n drive_p drive_n ibias_drv vdd vss driver
xphases   drive_p drive_n out_i out_q out_ib out_qb vdd vss phases

* Feedback divider
xdivide2  drive_p drive_n half ibias_div vdd vss divide2
xdivide16 half fb tap vdd vss divide16

* Phase detector, pump and filter
xpfd      ref fb up upb dn dnb outside vdd vss pfd
xpump     up upb dn dnb iref vctrl hold vmid icp0 icp1 vdd vss chargepump
xfilter   vctrl vdd vss loopfilter

* Amplitude sense
xpeak     tank_p tank_n vset ibias_pd high vmid en vdd vss peakdetector

* Wire load estimates
Cwire_vctrl   vctrl    vss  10f
Cwire_drive_p drive_p  vss  8f
Cwire_drive_n drive_n  vss  8f
Cwire_half    half     vss  4f
Cwire_fb      fb       vss  6f
Cwire_tap     tap      vss  6f
Cwire_ref     ref      vss  6f
Cwire_up      up       vss  4f
Cwire_upb     upb      vss  4f
Cwire_dn      dn       vss  4f
Cwire_dnb     dnb      vss  4f
.ends pll
