Artoq model bench, oscillator frequency and amplitude
* ============================================================================
* oscillator.sp  Oscillator frequency and amplitude over a run table
* ============================================================================
* artoq/modelbench.py puts the corner's models, the cells, the temperature
* and the parameters searching (1 runs the trim search first), shift (V),
* kick (A peak of the start-up pulses), tstop and window (s, each run's
* length and the counting window at its end) ahead of this text, and the
* run table (vectors bands, trims, controls and slices) in place of its
* marker. A trim of -1 takes the searched code, a control of -1 the bias
* block's vmid, and a slice of 0 to 2 has that varactor slice's bias raised
* by the shift.

* ---------------------------------------------------------------- supplies and bias
* The bias block feeds the oscillator as in the loop, so the varactor taps,
* the tail's bias and vmid move with the corner.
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

* ---------------------------------------------------------------- oscillator and its loads
Vshift0   slice0     vvar0      0
Vshift1   slice1     vvar1      0
Vshift2   slice2     vvar2      0
Xvco      tank_p tank_n vctrl band0 band1 band2 trim0 trim1 trim2 trim3 ibias_vco
+         slice0 slice1 slice2 vmid en vdd vss vco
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
* A differential charge of 40 fC starts each run a few cycles from its
* amplitude. Six times that overshoots to 1.4 V and leaves the tank a
* quarter below its amplitude for more than 16 ns.
Ikick_p   0          tank_p     pulse(0 {kick} 0 10p 10p 0 1)
Ikick_n   tank_n     0          pulse(0 {kick} 0 10p 10p 0 1)

* With bank unit 2 on at ff and -40 C the operating point fails gmin and
* source stepping, and the transient fallback crawls for minutes, unless
* that unit's switch nodes start near ground.
.nodeset v(xvco.inner2_p)=0 v(xvco.inner2_n)=0 v(xvco.level2)=0
.options method=trap
.csparam shift={shift}
.csparam searching={searching}
.csparam tstop={tstop}
.csparam window={window}

.control
set num_threads=1
save vdd vmid tank_p tank_n

* Supply level for the code sources
op
let supply_op = v(vdd)
let vmid_op = v(vmid)
echo "midlevel $&vmid_op"
set supply_text = $&supply_op
set vmid_text = $&vmid_op
destroy all
let supply = $supply_text
let vmid_level = $vmid_text
* run table

* Trim search at band 4 and vmid against 0.45 V peak, as the calibration
* does, then the run table
let setpoint = 0.45
let least    = floor(window*2.5e9)
let weights  = vector(4)
let weights[0] = 8
let weights[1] = 4
let weights[2] = 2
let weights[3] = 1
let searched = 0
let failed   = 0
let total    = length(bands)
let run = 4*(1 - searching)
while run lt total + 4
  if run lt 4
    let band = 4
    let vc   = vmid_level
    let code = searched + weights[run]
  else
    let band = bands[run - 4]
    let vc   = controls[run - 4]
    if vc lt 0
      let vc = vmid_level
    end
    let code = trims[run - 4]
    if code lt 0
      let code = searched
    end
  end
  let moved = vector(3)*0
  if run ge 4
    let slice = slices[run - 4]
    if slice ge 0
      let moved[slice] = shift
    end
  end
  let level = moved[0]
  alter Vshift0 dc = $&level
  let level = moved[1]
  alter Vshift1 dc = $&level
  let level = moved[2]
  alter Vshift2 dc = $&level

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

  * Rising zero crossings of the difference over the window, interpolated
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
  let fnow    = (count - 1)/(last - first)/1e9
  if count lt least
    let const.failed = 1
    echo "error: no oscillation at band $&band, trim $&code, control $&vc V"
  end

  if run lt 4
    if peak le setpoint
      let const.searched = code
    end
    echo "search $&code $&peak"
  else
    echo "point $&band $&code $&vc $&slice $&fnow $&peak"
  end
  destroy all
  let run = run + 1
end

echo "searched $&searched"
if failed eq 1
  quit 1
end
.endc

.end
