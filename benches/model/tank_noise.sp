Artoq model bench, oscillator device noise at the cycle's bias points
* ============================================================================
* tank_noise.sp  Tank-node, tail and varactor gate noise, tank held
* ============================================================================
* artoq/modelbench.py puts the corner's models, the cells, the temperature
* and these parameters ahead of this text: band and trim bits, control,
* carrier (Hz) and weights w0 to w2 (each slice's share of the gain); and
* the run table (vectors high and low, each tank side's voltage at a point of
* the cycle, and codes, trim codes for the tail current) in place of its
* marker.
* The tank is held by two sources whose currents are read by noiseless
* controlled sources: half their difference is the differential noise
* current into the tank, their sum the tail current.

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

* ---------------------------------------------------------------- oscillator and its loads, tank held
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
Vtank_p   tank_p     0          dc 0 ac 1
Vtank_n   tank_n     0          0

* ---------------------------------------------------------------- noiseless readers
Hdifference difference 0 poly(2) Vtank_p Vtank_n 0 0.5 -0.5
Hcommon     common     0 poly(2) Vtank_p Vtank_n 0 1 1
Bgate       gate       0 v = {w0}*(v(xvco.var0_p) + v(xvco.var0_n))/2
+                          + {w1}*(v(xvco.var1_p) + v(xvco.var1_n))/2
+                          + {w2}*(v(xvco.var2_p) + v(xvco.var2_n))/2

* With bank unit 2 on at ff and -40 C the operating point fails gmin and
* source stepping, and the transient fallback crawls for minutes, unless
* that unit's switch nodes start near ground.
.nodeset v(xvco.inner2_p)=0 v(xvco.inner2_n)=0 v(xvco.level2)=0
.options method=trap
.csparam carrier={carrier}

.control
set num_threads=1
op
let level = v(vdd)
set supply_text = $&level
destroy all
let supply = $supply_text
* run table

* Differential noise current at the carrier, at each point of the cycle
let points = length(high)
let k = 0
while k lt points
  let level = high[k]
  alter Vtank_p dc = $&level
  let level = low[k]
  alter Vtank_n dc = $&level
  noise v(difference) Vtank_p lin 1 $&carrier $&carrier
  setplot noise1
  let density = mean(onoise_spectrum)
  echo "density_at $&k $&density"
  destroy all
  let k = k + 1
end
alter Vtank_p dc = 0
alter Vtank_n dc = 0

* Tail current at each trim code
let k = 0
while k lt length(codes)
  let code = codes[k]
  let t0 = code - 2*floor(code/2)
  let t1 = floor(code/2) - 2*floor(code/4)
  let t2 = floor(code/4) - 2*floor(code/8)
  let t3 = floor(code/8)
  let level = t0*supply
  alter Vtrim0 dc = $&level
  let level = t1*supply
  alter Vtrim1 dc = $&level
  let level = t2*supply
  alter Vtrim2 dc = $&level
  let level = t3*supply
  alter Vtrim3 dc = $&level
  op
  let current = v(common)
  echo "tail_current $&code $&current"
  destroy all
  let k = k + 1
end
let code = codes[1]
let t0 = code - 2*floor(code/2)
let t1 = floor(code/2) - 2*floor(code/4)
let t2 = floor(code/4) - 2*floor(code/8)
let t3 = floor(code/8)
let level = t0*supply
alter Vtrim0 dc = $&level
let level = t1*supply
alter Vtrim1 dc = $&level
let level = t2*supply
alter Vtrim2 dc = $&level
let level = t3*supply
alter Vtrim3 dc = $&level

* Varactor gates, weighted by the slices' shares
noise v(gate) Vtank_p dec 10 1k 100meg
setplot noise1
wrdata gate.txt onoise_spectrum
destroy all

* Tail current at low frequency. The coils' loss resistors are opened
* first: held at a fixed voltage, each would put its whole thermal noise
* current into the reader, though in the running tank that noise is
* counted at the carrier above.
alter r.xcoil_p.r1 = 1e12
alter r.xcoil_n.r1 = 1e12
noise v(common) Vtank_p dec 10 1k 100meg
setplot noise1
wrdata tail.txt onoise_spectrum
destroy all
echo "noise done"
.endc

.end
