Artoq model bench, pump currents over the control range
* ============================================================================
* pump.sp  Pump up, down and idle currents, fed by the bias block
* ============================================================================
* artoq/modelbench.py puts the corner's models, the cells and the temperature
* ahead of this text.
* Sourcing, the down side's switches are both off, and sinking, the up
* side's: the dump buffer can't hold a whole pump current, so the dump node
* would rail and stall the sweep. Idle is the leakage into vctrl.

* ---------------------------------------------------------------- supplies, bias and codes
Vdd       vdd        0          {vdd}
Vss       vss        0          0
Ven       en         0          {vdd}
Vhold     hold       0          0
Vamp0     amp0       0          0
Vamp1     amp1       0          {vdd}
Vicp0     icp0       0          {vdd}
Vicp1     icp1       0          0
Xbias     en ibias_vco ibias_drv ibias_div ibias_pd iref vmid vvar0 vvar1 vvar2
+         vset amp0 amp1 vdd vss bias

* Bias outputs into diode loads in place of their blocks
XLvco     ibias_vco ibias_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=5
XLdrv     ibias_drv ibias_drv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=5
XLdiv     ibias_div ibias_div vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
XLpd      ibias_pd ibias_pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- switches, set between sweeps
Vup       up         0          0
Vupb      upb        0          {vdd}
Vdn       dn         0          0
Vdnb      dnb        0          {vdd}

* ---------------------------------------------------------------- pump on a swept control voltage
Vcontrol  control    0          0.9
Vsense    control    vctrl      0
Xpump     up upb dn dnb iref vctrl hold vmid icp0 icp1 vdd vss chargepump

* ngspice's dynamic gmin stepping takes every sweep point. With 20 fixed
* steps each point failed them and fell to source stepping, at three times
* the time and with 0.2% jumps in the currents where it stopped short.
.options method=trap

.control
set num_threads=1
op
let level = v(vdd)
set supply_text = $&level
destroy all
let supply = $supply_text

* Sourcing
alter Vup dc = $&supply
alter Vupb dc = 0
alter Vdn dc = 0
alter Vdnb dc = 0
dc Vcontrol 0.4 1.4 0.05
wrdata up.txt -i(Vsense)
destroy all

* Sinking
alter Vup dc = $&supply
alter Vupb dc = $&supply
alter Vdn dc = $&supply
alter Vdnb dc = 0
dc Vcontrol 0.4 1.4 0.05
wrdata down.txt i(Vsense)
destroy all

* Idle
alter Vup dc = 0
alter Vupb dc = $&supply
alter Vdn dc = 0
alter Vdnb dc = $&supply
dc Vcontrol 0.4 1.4 0.05
wrdata idle.txt -i(Vsense)
destroy all
echo "pump done"
.endc

.end
