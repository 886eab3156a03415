Artoq oscillator bench
* ============================================================================
* vco.sp  Oscillator bands, gain, amplitude and device stress
* ============================================================================

* ---------------------------------------------------------------- supplies and bias
* The bias block feeds the oscillator as it does in the loop, so the
* varactor biases, the tail's bias and vmid move with the corner as they
* will there.
Vdd       vdd        0          {vdd}
Vss       vss        0          0
Ven       en         0          {vdd}
Vamp0     amp0       0          0
Vamp1     amp1       0          {vdd}
Xbias     en ibias_vco ibias_drv ibias_div ibias_pd iref vmid vvar0 vvar1 vvar2
+         vset amp0 amp1 vdd vss bias
Riref     iref       0          28.8k

* ---------------------------------------------------------------- control and codes, set between runs
Vctrl     vctrl      0          0.9
Vband0    band0      0          0
Vband1    band1      0          0
Vband2    band2      0          0
Vtrim0    trim0      0          0
Vtrim1    trim1      0          0
Vtrim2    trim2      0          0
Vtrim3    trim3      0          0

* ---------------------------------------------------------------- oscillator and its load
Xvco      tank_p tank_n vctrl band0 band1 band2 trim0 trim1 trim2 trim3 ibias_vco
+         vvar0 vvar1 vvar2 vmid en vdd vss vco
Xcoil_p   tank_p vss coil
Xcoil_n   tank_n vss coil
Xdriver   tank_p tank_n drive_p drive_n ibias_drv vdd vss driver
Xdivide2  drive_p drive_n half ibias_div vdd vss divide2
Xpeak     tank_p tank_n vset ibias_pd high vmid en vdd vss peakdetector

* Wire loads as in the top level
Cdrive_p  drive_p    0          8f
Cdrive_n  drive_n    0          8f
Chalf     half       0          4f

* ---------------------------------------------------------------- start-up kick
* About 20 fC into tank_p, so each run leaves its balanced operating point.
Ikick     0          tank_p     pulse(0 0.5m 20p 10p 10p 30p 1)

* operating point hints
* The bank's inner nodes hang on 100 kOhm pulls and the switches alone.
* Without a hint on them, at ff and -40 C gmin and source stepping fail at
* some codes and the transient operating point runs for half an hour; a
* hint on the bias block's nodes does not help. A hint of 0 V on all six,
* right for the on units, brings every code through gmin stepping.
.nodeset v(xvco.inner0_p)=0 v(xvco.inner0_n)=0 v(xvco.inner1_p)=0 v(xvco.inner1_n)=0
+        v(xvco.inner2_p)=0 v(xvco.inner2_n)=0
.nodeset v(vmid)=0.9 v(vvar0)=0.70 v(vvar1)=1.2 v(vvar2)=1.65 v(ibias_vco)=1.05 v(ibias_drv)=1.2
+        v(ibias_div)=0.78 v(ibias_pd)=0.79 v(vset)=1.3 v(iref)=0.9

.options method=trap

.control
set num_threads=1
save vdd tank_p tank_n band0 band1 band2 xvco.inner0_p xvco.inner0_n xvco.inner1_p xvco.inner1_n xvco.inner2_p xvco.inner2_n
save vctrl xvco.tail xvco.var0_p xvco.var0_n xvco.var1_p xvco.var1_n xvco.var2_p xvco.var2_n

* Supply level for the code sources
op
let supply_op = v(vdd)
set supply_text = $&supply_op
destroy all
let supply = $supply_text

* Results kept across runs
let setpoint  = 0.45
let tstop     = 10e-9
let window    = 4e-9
let freq      = vector(24)*0
let amplitude = vector(34)*0
let trim      = 0
let locked    = 0
let vdg_max   = 0
let failed    = 0
let controls  = vector(3)
let controls[0] = 0.5
let controls[1] = 0.9
let controls[2] = 1.3
let weights   = vector(4)
let weights[0] = 8
let weights[1] = 4
let weights[2] = 2
let weights[3] = 1
let probes    = vector(4)
let probes[0] = 0.58
let probes[1] = 0.86
let probes[2] = 0.94
let probes[3] = 1.22
let local     = vector(4)*0
let pair_gs   = vector(34)*0
let pair_gd   = vector(34)*0
let pair_ds   = vector(34)*0
let gate_well = vector(34)*0
let codes     = vector(34)*0

* Runs 0-3 search the trim code at band 4 and 0.9 V against 0.45 V, as
* the calibration does: from 8, each bit from the top is tried set and
* stays set while the amplitude is short, so these are the only codes
* the search visits. The band sweep (runs 4-27) then sees the set
* amplitude. Runs 28-29 take the trim ends at the band nearest 3.2 GHz.
* Runs 30-33 put that band 0.04 V either side of 0.54, 0.9 and 1.26 V,
* where 0.50 and 1.30 V come from the sweep.
let run = 0
while run lt 34
  if run lt 4
    let band = 4
    let vc   = 0.9
    let code = trim + weights[run]
  else
    if run lt 28
      let band = floor((run - 4)/3)
      let vc   = controls[run - 4 - 3*band]
      let code = trim
    else
      let band = locked
      if run lt 30
        let vc   = 0.9
        let code = 15*(run - 28)
      else
        let vc   = probes[run - 30]
        let code = trim
      end
    end
  end

  let b0 = band - 2*floor(band/2)
  let b1 = floor(band/2) - 2*floor(band/4)
  let b2 = floor(band/4)
  let t0 = code - 2*floor(code/2)
  let t1 = floor(code/2) - 2*floor(code/4)
  let t2 = floor(code/4) - 2*floor(code/8)
  let t3 = floor(code/8)
  let level = b0*supply
  alter Vband0 dc = $&level
  let level = b1*supply
  alter Vband1 dc = $&level
  let level = b2*supply
  alter Vband2 dc = $&level
  let level = t0*supply
  alter Vtrim0 dc = $&level
  let level = t1*supply
  alter Vtrim1 dc = $&level
  let level = t2*supply
  alter Vtrim2 dc = $&level
  let level = t3*supply
  alter Vtrim3 dc = $&level
  alter Vctrl dc = $&vc

  tran 2p $&tstop 0 6.25p

  * Rising zero crossings of the difference over the last 4 ns, interpolated
  let d      = v(tank_p) - v(tank_n)
  let n      = length(d)
  let d0     = d[0,n-2]
  let d1     = d[1,n-1]
  let time0  = time[0,n-2]
  let time1  = time[1,n-1]
  let rising = (d0 le 0)*(d1 gt 0)*(time0 gt tstop - window)
  let cross  = time0 + (time1 - time0)*d0/(d0 - d1 + 1e-30)
  let count  = mean(rising)*length(rising)
  let first  = vecmin(rising*cross + (1 - rising)*tstop)
  let last   = vecmax(rising*cross)
  let inside = time gt tstop - window
  let swing_p = vecmax(inside*v(tank_p)) - vecmin(inside*v(tank_p))
  let swing_n = vecmax(inside*v(tank_n)) - vecmin(inside*v(tank_n))
  let peak    = (swing_p + swing_n)/4

  * Off switches: inner nodes against their gate
  let stress = vector(6)
  let stress[0] = vecmax(inside*(v(xvco.inner0_p) - v(band0)))*(1 - b0)
  let stress[1] = vecmax(inside*(v(xvco.inner0_n) - v(band0)))*(1 - b0)
  let stress[2] = vecmax(inside*(v(xvco.inner1_p) - v(band1)))*(1 - b1)
  let stress[3] = vecmax(inside*(v(xvco.inner1_n) - v(band1)))*(1 - b1)
  let stress[4] = vecmax(inside*(v(xvco.inner2_p) - v(band2)))*(1 - b2)
  let stress[5] = vecmax(inside*(v(xvco.inner2_n) - v(band2)))*(1 - b2)
  let worst  = vecmax(stress)
  let const.vdg_max = vdg_max + (worst gt vdg_max)*(worst - vdg_max)
  let const.amplitude[run] = peak
  let const.codes[run] = code

  * Pair: each device's drain on its own side, gate on the other, source
  * on the tail, so |Vgs| and |Vds| peak at the same value over the pair
  let side_p = vecmax(inside*abs(v(tank_p) - v(xvco.tail)))
  let side_n = vecmax(inside*abs(v(tank_n) - v(xvco.tail)))
  let larger = side_p + (side_n gt side_p)*(side_n - side_p)
  let const.pair_gs[run] = larger
  let const.pair_ds[run] = larger
  let const.pair_gd[run] = vecmax(inside*abs(v(tank_n) - v(tank_p)))

  * Varactors: gate against the well on vctrl
  let wells = vector(6)
  let wells[0] = vecmax(inside*abs(v(xvco.var0_p) - v(vctrl)))
  let wells[1] = vecmax(inside*abs(v(xvco.var0_n) - v(vctrl)))
  let wells[2] = vecmax(inside*abs(v(xvco.var1_p) - v(vctrl)))
  let wells[3] = vecmax(inside*abs(v(xvco.var1_n) - v(vctrl)))
  let wells[4] = vecmax(inside*abs(v(xvco.var2_p) - v(vctrl)))
  let wells[5] = vecmax(inside*abs(v(xvco.var2_n) - v(vctrl)))
  let const.gate_well[run] = vecmax(wells)

  if run lt 4
    if peak le setpoint
      let const.trim = code
    end
  end
  if run ge 4
    if run lt 28
      if count lt 8
        let const.failed = 1
        echo "error: no oscillation at band $&band, control $&vc V"
      end
      let const.freq[run - 4] = (count - 1)/(last - first)/1e9
      let fnow = (count - 1)/(last - first)/1e9
      echo "tuning $&band $&vc $&fnow"
    end
  end
  if run ge 30
    if count lt 8
      let const.failed = 1
      echo "error: no oscillation at band $&band, control $&vc V"
    end
    let const.local[run - 30] = (count - 1)/(last - first)/1e9
  end

  * The band nearest 3.2 GHz at 0.9 V, once the sweep is done
  if run eq 27
    let best = 1e9
    let k = 0
    while k lt 8
      let error = abs(freq[3*k + 1] - 3.2)
      if error lt best
        let best = error
        let const.locked = k
      end
      let k = k + 1
    end
  end

  destroy all
  let run = run + 1
end

if failed eq 1
  quit 1
end

* Figures
let low   = vecmin(freq)
let high  = vecmax(freq)
let gap   = 1e9
let k = 0
while k lt 7
  let step = freq[3*(k + 1) + 2] - freq[3*k]
  let gap  = gap + (step lt gap)*(step - gap)
  let k = k + 1
end
let overlap = gap*1000
let gain_low    = (freq[3*locked + 1] - freq[3*locked])*1000/0.4
let gain_high   = (freq[3*locked + 2] - freq[3*locked + 1])*1000/0.4
let gain_bottom = (local[0] - freq[3*locked])*1000/0.08
let gain_centre = (local[2] - local[1])*1000/0.08
let gain_top    = (freq[3*locked + 2] - local[3])*1000/0.08
let amp_min     = amplitude[28]
let amp_max     = amplitude[29]

* Stress at trim 0, trim 15 and the calibrated code at the locking band
let ends = vector(3)
let ends[0] = 28
let ends[1] = 29
let ends[2] = 4 + 3*locked + 1
let vgs_max  = 0
let vgd_max  = 0
let vds_max  = 0
let well_max = 0
let k = 0
while k lt 3
  let r = ends[k]
  let vgs_max  = vgs_max + (pair_gs[r] gt vgs_max)*(pair_gs[r] - vgs_max)
  let vgd_max  = vgd_max + (pair_gd[r] gt vgd_max)*(pair_gd[r] - vgd_max)
  let vds_max  = vds_max + (pair_ds[r] gt vds_max)*(pair_ds[r] - vds_max)
  let well_max = well_max + (gate_well[r] gt well_max)*(gate_well[r] - well_max)
  let k = k + 1
end
let pair_max = vgs_max + (vgd_max gt vgs_max)*(vgd_max - vgs_max)
let pair_max = pair_max + (vds_max gt pair_max)*(vds_max - pair_max)

* Every code the trim search tried, at band 4, then the three above
let k = 0
while k lt 4
  let c  = codes[k]
  let a  = amplitude[k]
  let gs = pair_gs[k]
  let gd = pair_gd[k]
  let gw = gate_well[k]
  echo "stress search trim $&c amplitude $&a vgs $&gs vgd $&gd gate-well $&gw"
  let k = k + 1
end
let k = 0
while k lt 3
  let r  = ends[k]
  let c  = codes[r]
  let a  = amplitude[r]
  let gs = pair_gs[r]
  let gd = pair_gd[r]
  let gw = gate_well[r]
  echo "stress band $&locked trim $&c amplitude $&a vgs $&gs vgd $&gd gate-well $&gw"
  let k = k + 1
end
echo "f_low_ghz = $&low"
echo "f_high_ghz = $&high"
echo "overlap_mhz = $&overlap"
echo "gain_low_mhz_per_v = $&gain_low"
echo "gain_high_mhz_per_v = $&gain_high"
echo "amplitude_min_v = $&amp_min"
echo "amplitude_max_v = $&amp_max"
echo "switch_vdg_max_v = $&vdg_max"
echo "pair_vgs_v = $&vgs_max"
echo "pair_vgd_v = $&vgd_max"
echo "pair_vds_v = $&vds_max"
echo "varactor_gate_well_v = $&well_max"
echo "pair_stress_v = $&pair_max"
echo "gain_mhz_per_v = $&gain_bottom"
echo "gain_mhz_per_v = $&gain_centre"
echo "gain_mhz_per_v = $&gain_top"
echo "trim code $&trim, locking band $&locked"
.endc

.end
