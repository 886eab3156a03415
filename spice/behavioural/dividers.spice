* ============================================================================
* dividers.spice  Behavioural divide-by-32 and divide-by-16 edges
* ============================================================================
* fb rises where the rotor passes phase 0 and tap at twice that rate, with
* edges of about 40 ps at 100 MHz. Both are driven through 200 ohm, like a
* small kit buffer.

.subckt dividers_model phase_cos phase_sin fb tap vdd vss sharp=40
Bfb    fb_ideal  0 V = V(vdd)*0.5*(1 + tanh({sharp}*V(phase_sin)))
Btap   tap_ideal 0 V = V(vdd)*0.5*(1 + tanh({sharp}*2*V(phase_sin)*V(phase_cos)))
Rfb    fb_ideal  fb  200
Rtap   tap_ideal tap 200
.ends dividers_model
