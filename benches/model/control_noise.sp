Artoq model bench, pump and filter noise on vctrl
* ============================================================================
* control_noise.sp  Pump noise while on, filter noise, at the lock voltage
* ============================================================================
* artoq/modelbench.py puts the corner's models, the cells, the temperature
* and the parameter control (the lock voltage) ahead of this text.
* Each output is held at the lock voltage by a source whose current a
* noiseless controlled source reads. The pump has both switches on, as
* through the reset overlap in lock.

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
XLvco     ibias_vco ibias_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=5
XLdrv     ibias_drv ibias_drv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=5
XLdiv     ibias_div ibias_div vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
XLpd      ibias_pd ibias_pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- pump, both on
Vup       up         0          {vdd}
Vupb      upb        0          0
Vdn       dn         0          {vdd}
Vdnb      dnb        0          0
Xpump     up upb dn dnb iref pump_out hold vmid icp0 icp1 vdd vss chargepump
Vpump     pump_out   0          dc {control} ac 1
Hpump     pump_noise 0          Vpump 1

* ---------------------------------------------------------------- filter alone
Xfilter   filter_out vdd vss loopfilter
Vfilter   filter_out 0          dc {control} ac 0
Hfilter   filter_noise 0        Vfilter 1

.options method=trap

.control
set num_threads=1
noise v(pump_noise) Vpump dec 10 1k 100meg
setplot noise1
wrdata pump_noise.txt onoise_spectrum
destroy all
noise v(filter_noise) Vpump dec 10 1k 100meg
setplot noise1
wrdata filter_noise.txt onoise_spectrum
destroy all
echo "noise done"
.endc

.end
