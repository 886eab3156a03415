* ============================================================================
* oscillator.spice  Behavioural oscillator, phase integrator for loop runs
* ============================================================================
* Frequency follows the oscillator bench: f = f0 - band step + gain (vctrl - v0),
* held flat outside the tuning window. The phase is integrated as a unit
* rotor (phase_cos, phase_sin) turning at f / divide, so the dividers' edges
* come from it exactly. One rotor at fout/32 keeps the step count of a settling
* run near that of a 100 MHz loop, where a rotor at fout would need 32 times
* the steps.

.subckt oscillator_model vctrl phase_cos phase_sin
+ f0=3.2e9 gain=150e6 v0=0.9 band=0 step=60e6 low=0.5 high=1.3 divide=32 start=0

* Tuning law
Bfreq  freq 0 V = {f0} - {band}*{step} + {gain}*(min(max(V(vctrl), {low}), {high}) - {v0})

* Rotor, each state on 1 nF so that current reads as rate
Cc     phase_cos 0 1n
Cs     phase_sin 0 1n
Bc     0 phase_cos I = 1n*(-6.283185307*V(freq)/{divide}*V(phase_sin)
+                     + 5e8*(1 - V(phase_cos)*V(phase_cos) - V(phase_sin)*V(phase_sin))*V(phase_cos))
Bs     0 phase_sin I = 1n*( 6.283185307*V(freq)/{divide}*V(phase_cos)
+                     + 5e8*(1 - V(phase_cos)*V(phase_cos) - V(phase_sin)*V(phase_sin))*V(phase_sin))
.ic V(phase_cos)={cos(start)} V(phase_sin)={sin(start)}
.ends oscillator_model
