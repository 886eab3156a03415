* ============================================================================
* dividers.sp  divide2 and divide16 from a 3.2 GHz differential drive
* ============================================================================
* Models, kit cells and both blocks are put in front of this deck by
* benches/dividers.py. Every supply ramps from 0 V with uic, so each stage
* has to start by itself from an all-zero power-up.

.param fin    = 3.2g
.param amp    = 0.35
.param settle = 12n
.param tstop  = {settle + 104/fin}
.csparam fin    = {fin}
.csparam settle = {settle}

* ---------------------------------------------------------------- supplies
* Each block has its own supply for its current. The 50 uA source stands in
* for the bias block's ibias_div.
Vdivide2   vdd2   0  pwl(0 0 1n {vdd})
Vdivide16  vdd16  0  pwl(0 0 1n {vdd})
Vbias      vddb   0  pwl(0 0 1n {vdd})
Vloads     vddl   0  pwl(0 0 1n {vdd})
Ibias      vddb   ibias  50u

* ---------------------------------------------------------------- drive
* The driver's follower outputs, 0.85 V common mode, through 200 ohm
Vdrive_p   drive_p  0  sin(0.85 {amp} {fin} 0 0 0)
Vdrive_n   drive_n  0  sin(0.85 {amp} {fin} 0 0 180)
Rsource_p  drive_p  in_p  200
Rsource_n  drive_n  in_n  200

* ---------------------------------------------------------------- blocks
Xdivide2   in_p in_n half ibias vdd2 0  divide2
Xdivide16  half fb tap vdd16 0          divide16

* ---------------------------------------------------------------- loads
* fb clocks the PFD's kit flop and tap the logic's counter
Xfb_load   fb  vddl 0 0 vddl vddl fb_sample   sky130_fd_sc_hd__dfxtp_1
Xtap_load  tap vddl 0 0 vddl vddl tap_sample  sky130_fd_sc_hd__dfxtp_1
Cload_half half 0 5f
Cload_fb   fb   0 30f
Cload_tap  tap  0 30f

.options method=trap
.tran 1p {tstop} 0 {1/(50*fin)} uic

.control
run

* rising edges after settling
let last   = length(time) - 1
let t      = time[1,last]
let late   = t ge settle
let level  = 0.5*v(vdd16)
let x_in   = v(in_p) - v(in_n)
let x_half = v(half) - level
let x_tap  = v(tap) - level
let x_fb   = v(fb) - level
let up_in   = (x_in[1,last] gt 0) * (x_in[0,last-1] le 0) * late
let up_half = (x_half[1,last] gt 0) * (x_half[0,last-1] le 0) * late
let up_tap  = (x_tap[1,last] gt 0) * (x_tap[0,last-1] le 0) * late
let up_fb   = (x_fb[1,last] gt 0) * (x_fb[0,last-1] le 0) * late

* divide2, counted between its own first and last edges
let half_first = vecmin(t*up_half + (1 - up_half))
let half_last  = vecmax(t*up_half)
let window     = (t ge half_first) * (t lt half_last)
let n_half     = mean(up_half*window)*length(t)
let n_in_half  = mean(up_in*window)*length(t)
let count_half = 0
let half_mhz   = 0
let duty_half  = 0
let half_min   = 0
let half_max   = 0
if n_half gt 0
  let count_half = n_in_half/n_half
  let half_mhz   = 1e-6*n_half/(half_last - half_first)
  let high       = x_half gt 0
  meas tran high_time integ high from=$&half_first to=$&half_last
  meas tran half_min min v(half) from=$&half_first to=$&half_last
  meas tran half_max max v(half) from=$&half_first to=$&half_last
  let duty_half  = high_time/(half_last - half_first)
end

* divide16, counted over whole fb cycles
let fb_first = vecmin(t*up_fb + (1 - up_fb))
let fb_last  = vecmax(t*up_fb)
let window   = (t ge fb_first) * (t lt fb_last)
let n_fb     = mean(up_fb*window)*length(t)
let n_tap    = mean(up_tap*window)*length(t)
let n_in_fb  = mean(up_in*window)*length(t)
if n_fb gt 0
  let count_fb  = n_in_fb/n_fb
  let count_tap = n_in_fb/n_tap
  let fb_mhz    = 1e-6*n_fb/(fb_last - fb_first)
  let tap_mhz   = 1e-6*n_tap/(fb_last - fb_first)
else
  let count_fb  = 0
  let count_tap = 0
  let fb_mhz    = 0
  let tap_mhz   = 0
end

* supply currents over whole cycles of divide2's output
if n_half eq 0
  let half_first = settle
  let half_last  = vecmax(time)
end
meas tran supply_divide2  avg i(vdivide2)  from=$&half_first to=$&half_last
meas tran supply_divide16 avg i(vdivide16) from=$&half_first to=$&half_last
let divide2_ma  = -1e3*supply_divide2
let divide16_ma = -1e3*supply_divide16

* input capacitance of in_p from the fundamental of its current
let current_p = (v(drive_p) - v(in_p))/200
let phase     = 2*pi*fin*time
let i_cos     = current_p*cos(phase)
let i_sin     = current_p*sin(phase)
let v_cos     = v(in_p)*cos(phase)
let v_sin     = v(in_p)*sin(phase)
meas tran ic integ i_cos from=$&half_first to=$&half_last
meas tran is integ i_sin from=$&half_first to=$&half_last
meas tran vc integ v_cos from=$&half_first to=$&half_last
meas tran vs integ v_sin from=$&half_first to=$&half_last
let input_ff = 1e15*(ic*vs - is*vc)/(vc*vc + vs*vs)/(2*pi*fin)

echo "count_half = $&count_half"
echo "count_tap = $&count_tap"
echo "count_fb = $&count_fb"
echo "half_mhz = $&half_mhz"
echo "tap_mhz = $&tap_mhz"
echo "fb_mhz = $&fb_mhz"
echo "duty_half = $&duty_half"
echo "half_low_v = $&half_min"
echo "half_high_v = $&half_max"
echo "divide2_ma = $&divide2_ma"
echo "divide16_ma = $&divide16_ma"
echo "input_ff = $&input_ff"
let stop_ns = 1e9*vecmax(time)
echo "stop_ns = $&stop_ns"
.endc

.end
