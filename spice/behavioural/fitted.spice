* ============================================================================
* fitted.spice  Behavioural oscillator on a corner's fitted tuning table
* ============================================================================
* The frequency is tuned(v), a .func that the deck defines from the fitted
* band table. The oscillator sees vctrl through the varactors' tuning path,
* share*vctrl + (1 - share)*follow, where follow lags vctrl by the bias
* resistors' time constant. load is the oscillator's own capacitance on
* vctrl (varactors, wells, pump and wire, all but the drawn C2).
*
* The divided phase is the reference's, reference*time, plus theta, the
* integral of f/divide less the reference. A rotor integrated by trap runs
* slow by (w h)^2/12, about 1 MHz at 100 ps steps, which the loop would see
* as a phase ramp after a start in lock; theta stays within a few thousandths
* of a cycle and integrates exactly.

.subckt oscillator_fitted vctrl phase_cos phase_sin load=0.5p tuning=5n share=0.6 divide=32
+ reference=100e6 start=0

* Load on vctrl
Cload    vctrl     0      {load}

* Tuning path
Bfollow  follow_in 0 V = V(vctrl)
Rfollow  follow_in follow 1000
Cfollow  follow    0      {tuning/1000}
Bfreq    freq      0 V = tuned({share}*V(vctrl) + (1 - {share})*V(follow))

* Phase in cycles against the reference
Ctheta   theta     0      1n
Btheta   0 theta   I = 1n*(V(freq)/{divide} - {reference})
Bcos     phase_cos 0 V = cos(6.283185307*({reference}*time + V(theta)) + {start})
Bsin     phase_sin 0 V = sin(6.283185307*({reference}*time + V(theta)) + {start})
.ic V(theta)=0
.ends oscillator_fitted
