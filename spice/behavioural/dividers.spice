* ============================================================================
* dividers.spice  Behavioural divide-by-32 and divide-by-16 edges
* ============================================================================
* fb rises where the rotor passes phase 0 and tap at twice that rate. Both
* are driven through 200 ohm, like a small kit buffer. The PFD's flip-flops
* delay a slow edge more than a fast one, about 0.25 ps for each ps of rise
* time, so the edges must match the transistor divide16's: sharp=90 gives
* 39 ps from 10 to 90% at 100 MHz, as fb has at tt. A 88 ps edge
* (sharp=40) left the loop locked with fb 14 ps early.

.subckt dividers_model phase_cos phase_sin fb tap vdd vss sharp=90 drive=200
Bfb    fb_ideal  0 V = V(vdd)*0.5*(1 + tanh({sharp}*V(phase_sin)))
Btap   tap_ideal 0 V = V(vdd)*0.5*(1 + tanh({sharp}*2*V(phase_sin)*V(phase_cos)))
Rfb    fb_ideal  fb  {drive}
Rtap   tap_ideal tap {drive}

* Step control
* The 6 fF on fb holds too little charge for ngspice's truncation check, so a
* large step could jump an edge and misplace it by tens of ps. A stiff copy of
* each edge on 2 pF keeps the step short through it.
Rwatch_fb   fb_ideal  fb_watch  1
Cwatch_fb   fb_watch  0         2p
Rwatch_tap  tap_ideal tap_watch 1
Cwatch_tap  tap_watch 0         2p
.ends dividers_model
