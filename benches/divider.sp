* Artoq divider bench, prescaler and mmd against a modulus sequence
* ============================================================================
* divider.sp  prescaler and mmd driven from the tank, moduli each cycle
* ============================================================================
* Models and cells are put in front of this deck, and the transient and its
* saved nets in its control block, by artoq/dividerbench.py, which also
* writes the modulus sequence into the run folder as sequence.in. The
* oscillator is stood in for by its own tank, as in benches/quadrature.sp:
* the two coils, the rest of the tank capacitance and a Norton current that
* sets the tank's peak a side, the parameter tank, which the script puts
* ahead with delay, the modulus bits' delay after fb's rising edge.

.param fout    = 3.2e9
.param omega   = {6.283185307*fout}

* Tank, less the coil ends and the driver's input
.param lcoil   = 3.715n
.param rcoil   = 7.47
.param wl      = {omega*lcoil}
.param cdrive  = 18f
.param ctank   = {lcoil/(rcoil*rcoil + wl*wl) - 40f - cdrive}

* ---------------------------------------------------------------- supplies and bias
* Each block has its own supply for its current. The bias block feeds the
* prescaler's ibias_div and the driver's ibias_drv as in the loop.
Vprescaler vddp   0  {vdd}
Vmmd       vddm   0  {vdd}
Vdriver    vddd   0  {vdd}
Vbias      vddb   0  {vdd}
Vlogic     vddl   0  {vdd}
Ven        en     0  {vdd}
Vamp0      amp0   0  0
Vamp1      amp1   0  {vdd}
Xbias      en ibias_vco ibias_drv ibias_div ibias_pd iref vmid vvar0 vvar1 vvar2
+          vset amp0 amp1 vddb 0 bias
Vibias     ibias_div  ibias  0

* The other bias outputs into resistors near their loads' levels
Rvco       vddb   ibias_vco  5k
Rdetector  ibias_pd  0  20k
Riref      iref   0  28.8k

* ---------------------------------------------------------------- tank and driver
xcoil_p    tank_p  0  coil
xcoil_n    tank_n  0  coil
ctank_p    tank_p  0  {ctank}
ctank_n    tank_n  0  {ctank}
btank      tank_n  tank_p  I = tank*rcoil*(1 + 3.9e-3*(temper - 27))
+          / ((rcoil*(1 + 3.9e-3*(temper - 27)))**2 + wl*wl) * sin(omega*time)
Xdriver    tank_p tank_n drive_p drive_n ibias_drv vddd 0 driver

* The phases cell's input at 3.2 GHz, from an AC run of spice/phases.spice
* with its buffers loaded by 20 fF: 4.44 mS and 225 fF a side against the
* other side, drawn here as a resistor between the sides and a capacitor
* on each. The wire from the followers is pll.spice's estimate.
Rphases    drive_p  drive_n  450
Cphases_p  drive_p  0  225f
Cphases_n  drive_n  0  225f
Cwire_p    drive_p  0  8f
Cwire_n    drive_n  0  8f

* ---------------------------------------------------------------- blocks
Xprescaler drive_p drive_n p0 mod_in clock ibias vddp 0 prescaler
Xmmd       clock m0 m1 m2 m3 m4 m5 p0 mod_in fb tap vddm 0 mmd
Cwire_clk  clock   0  4f
Cwire_p0   p0      0  2f
Cwire_mod  mod_in  0  2f

* fb clocks the PFD's flop and tap the logic's counter, wire included
Cload_fb   fb   0 30f
Cload_tap  tap  0 30f

* ---------------------------------------------------------------- modulus
* A state machine stands in for the logic's modulator: one state a cycle,
* taken on each rising edge of fb, its bits through kit buffers with 0.1 ns
* edges. The bridge's thresholds are both vdd/2, so an edge is taken once.
Afeedback  [fb] [feedback] sense
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Ahigh      high  pullup
.model pullup d_pullup(load=1f)
Alow       low   pulldown
.model pulldown d_pulldown(load=1f)
Asequence  [high] feedback low [d5 d4 d3 d2 d1 d0] sequence
.model sequence d_state(clk_delay={delay} reset_delay=1p state_file="sequence.in" reset_state=0)
Abits      [d0 d1 d2 d3 d4 d5] [a0 a1 a2 a3 a4 a5] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
Xbuffer0   a0 0 0 vddl vddl m0 sky130_fd_sc_hd__buf_2
Xbuffer1   a1 0 0 vddl vddl m1 sky130_fd_sc_hd__buf_2
Xbuffer2   a2 0 0 vddl vddl m2 sky130_fd_sc_hd__buf_2
Xbuffer3   a3 0 0 vddl vddl m3 sky130_fd_sc_hd__buf_2
Xbuffer4   a4 0 0 vddl vddl m4 sky130_fd_sc_hd__buf_2
Xbuffer5   a5 0 0 vddl vddl m5 sky130_fd_sc_hd__buf_2
Cwire_m0   m0  0  6f
Cwire_m1   m1  0  6f
Cwire_m2   m2  0  6f
Cwire_m3   m3  0  6f
Cwire_m4   m4  0  6f
Cwire_m5   m5  0  6f

.options method=trap
.control
* transient
.endc

.end
