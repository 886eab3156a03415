* Artoq charge pump, up and down currents at one control voltage
* ============================================================================
* pump.sp  Pump currents, output range and output capacitance
* ============================================================================
* benches/pump.py puts the corner's models, the pump and these parameters
* ahead of this text: vctrl, icp0 and icp1 (0 or 1).
* Five copies of the pump sit on one control voltage: one sources (up on),
* one sinks (down on), one has both on as in lock, one idles and one is held
* with up on. The sourcing and sinking copies have the other side's switches
* both off, because the dump buffer can't hold the whole of the other current
* and the dump node would rail, which stalls the DC sweep.

* Supply, bias and codes
vsupply   vdd     0  {vdd}
vmid      vmid    0  {vdd/2}
vhold     hold    0  0
vicp0     icp0    0  {vdd*icp0}
vicp1     icp1    0  {vdd*icp1}
vhigh     high    0  {vdd}
iref_up   vdd  iref_up    25u
iref_dn   vdd  iref_dn    25u
iref_both vdd  iref_both  25u
iref_idle vdd  iref_idle  25u
iref_hold vdd  iref_hold  25u

* Control voltage, one ammeter a copy
vcontrol  control 0  dc {vctrl} ac 1
vsense_up   control vctrl_up    0
vsense_dn   control vctrl_dn    0
vsense_both control vctrl_both  0
vsense_idle control vctrl_idle  0
vsense_hold control vctrl_hold  0

* Idle copy on its own supply, for the supply current
vsupply_idle vdd_idle 0 {vdd}

xup    high 0    0    0    iref_up   vctrl_up   hold vmid icp0 icp1 vdd      0 chargepump
xdn    high high high 0    iref_dn   vctrl_dn   hold vmid icp0 icp1 vdd      0 chargepump
xboth  high 0    high 0    iref_both vctrl_both hold vmid icp0 icp1 vdd      0 chargepump
xidle  0    high 0    high iref_idle vctrl_idle hold vmid icp0 icp1 vdd_idle 0 chargepump
xhold  high 0    0    high iref_hold vctrl_hold high vmid icp0 icp1 vdd      0 chargepump

.options method=trap
.control
op
let up_ua     = -i(vsense_up)*1e6
let down_ua   = i(vsense_dn)*1e6
let net_ua    = -i(vsense_both)*1e6
let idle_na   = -i(vsense_idle)*1e9
let supply_ua = -i(vsupply_idle)*1e6
let hold_ua   = i(vsense_hold)*1e6
print up_ua down_ua net_ua idle_na supply_ua hold_ua

* Output range: both currents within 1% of their vmid values
dc vcontrol 0.24 1.56 0.02
let up_sweep   = -i(vsense_up)*1e6
let down_sweep = i(vsense_dn)*1e6
wrdata sweep.txt up_sweep down_sweep

* Output capacitance of the idle copy, pump off the node
ac lin 1 10meg 10meg
let cout_ff = imag(i(vsense_idle))/(2*pi*10meg)*1e15
print cout_ff
.endc
.end
