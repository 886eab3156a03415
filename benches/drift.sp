Artoq oscillator drift bench
* ============================================================================
* drift.sp  Locking band's frequency against control, one temperature
* ============================================================================

* ---------------------------------------------------------------- parameters
* Band -1 runs the calibration's trim and band searches first.
.csparam fixed_band  = {band}
.csparam fixed_trim  = {trim}
.csparam sweep_count = {count}
.csparam supply      = {vdd}

* ---------------------------------------------------------------- supplies and bias
Vdd       vdd        0          {vdd}
Vss       vss        0          0
Vmid      vmid       0          {vdd/2}
Ven       en         0          {vdd}
Vvar0     vvar0      0          {vvar0}
Vvar1     vvar1      0          {vvar1}
Vvar2     vvar2      0          {vvar2}
Ivco      ibias_vco  0          {ivco}
Idriver   ibias_drv  0          {idrv}
Idivide   vdd        ibias_div  {idiv}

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

* Wire loads as in the top level
Cdrive_p  drive_p    0          8f
Cdrive_n  drive_n    0          8f
Chalf     half       0          4f

* ---------------------------------------------------------------- start-up kick
Ikick     0          tank_p     pulse(0 0.5m 20p 10p 10p 30p 1)

* operating point hints
* The bank's inner nodes hang on 100 kOhm pulls and the switches alone.
* Unhinted, the oscillator bench's operating point fails gmin and source
* stepping at some codes at ff and -40 C, and the transient operating point
* runs for half an hour. The same 0 V hint as there, right for the on units.
.nodeset v(xvco.inner0_p)=0 v(xvco.inner0_n)=0 v(xvco.inner1_p)=0 v(xvco.inner1_n)=0
+        v(xvco.inner2_p)=0 v(xvco.inner2_n)=0

.options method=trap

.control
set num_threads=1
save tank_p tank_n

* The runner writes the control points in place of the word below
compose points values CONTROL_POINTS

* 20 ns where the oscillator bench takes 10: a tank warmed at its cold trim
* code grows slowly, and at 10 ns its frequency is still up to 8 MHz low.
let setpoint  = 0.45
let target    = 3.2
let tstop     = 20e-9
let window    = 4e-9
let weights   = vector(4)
let weights[0] = 8
let weights[1] = 4
let weights[2] = 2
let weights[3] = 1
let seen      = vector(8)*0 - 1
let trim      = fixed_trim
let band      = fixed_band
let searching = fixed_band lt 0
let failed    = 0

* Runs 0-3 search the trim code at band 4 and 0.9 V, runs 4-6 the band
* at 0.9 V by successive approximation, and run 7 takes band 0 when the
* approximation ends there unmeasured. The control points follow.
let run = 8*(1 - searching)
if searching
  let trim = 0
  let band = 0
end
let runs = 8 + sweep_count
while run lt runs
  let measure = 1
  if run lt 4
    let setting = 4
    let vc      = 0.9
    let code    = trim + weights[run]
  else
    if run lt 7
      let setting = band + weights[run - 3]
      let vc      = 0.9
      let code    = trim
    else
      if run eq 7
        let setting = band
        let vc      = 0.9
        let code    = trim
        let measure = seen[band] lt 0
      else
        let setting = band
        let vc      = points[run - 8]
        let code    = trim
      end
    end
  end

  if measure
    let b0 = setting - 2*floor(setting/2)
    let b1 = floor(setting/2) - 2*floor(setting/4)
    let b2 = floor(setting/4)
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

    * Rising zero crossings of the difference, interpolated, over the last
    * 4 ns and the 4 ns before, whose agreement shows the amplitude settled
    let d      = v(tank_p) - v(tank_n)
    let n      = length(d)
    let d0     = d[0,n-2]
    let d1     = d[1,n-1]
    let time0  = time[0,n-2]
    let time1  = time[1,n-1]
    let cross  = time0 + (time1 - time0)*d0/(d0 - d1 + 1e-30)
    let rising = (d0 le 0)*(d1 gt 0)*(time0 gt tstop - window)
    let count  = mean(rising)*length(rising)
    let first  = vecmin(rising*cross + (1 - rising)*tstop)
    let last   = vecmax(rising*cross)
    let fnow   = (count - 1)/(last - first)/1e9
    let rising = (d0 le 0)*(d1 gt 0)*(time0 gt tstop - 2*window)*(time0 le tstop - window)
    let count_before = mean(rising)*length(rising)
    let first  = vecmin(rising*cross + (1 - rising)*tstop)
    let last   = vecmax(rising*cross)
    let fbefore = (count_before - 1)/(last - first)/1e9
    let inside  = time gt tstop - window
    let swing_p = vecmax(inside*v(tank_p)) - vecmin(inside*v(tank_p))
    let swing_n = vecmax(inside*v(tank_n)) - vecmin(inside*v(tank_n))
    let peak    = (swing_p + swing_n)/4
    let few     = (count lt 8) + (count_before lt 8)
    if few
      let const.failed = 1
      echo "error: no oscillation at band $&setting, control $&vc V"
    end

    if run lt 4
      if peak le setpoint
        let const.trim = code
      end
    else
      if run lt 8
        let const.seen[setting] = fnow
        if fnow ge target
          let const.band = setting
        end
      else
        echo "point $&vc $&fnow $&fbefore $&peak"
      end
    end
    destroy all
  end

  * The nearer of the last band above the target and the one below it
  if run eq 7
    let best = band
    if band lt 7
      if abs(seen[band + 1] - target) lt abs(seen[band] - target)
        let best = band + 1
      end
    end
    let band = best
    echo "setting $&band $&trim"
  end

  let run = run + 1
end

if failed eq 1
  quit 1
end
.endc

.end
