* Artoq network bench, drawn polyphase network and four buffers alone
* ============================================================================
* network.sp  Cell phases fed as the followers feed it
* ============================================================================
* The followers' sources, near 0.5 V, through their 40 to 55 ohm output
* impedance; 0.19 V peak a side at the tank's 0.45 V set point. Their small
* common-mode second harmonic is left out, so this bench judges the drawn
* cell's own quadrature, and the quadrature bench the whole chain.

.param fout   = 3.2e9
.param period = {1/fout}

* Supply
vsupply  vdd  0  {vdd}

* Drive through the followers' output impedance
vdrive_p  drive_p  0  sin(0.5 0.19 {fout} 0 0 0)
vdrive_n  drive_n  0  sin(0.5 0.19 {fout} 0 0 180)
rsource_p drive_p  in_p  50
rsource_n drive_n  in_n  50

* Drawn cell
xphases  in_p in_n out_i out_q out_ib out_qb vdd 0 phases

* Multiplexer inputs
cload_i   out_i   0  20f
cload_q   out_q   0  20f
cload_ib  out_ib  0  20f
cload_qb  out_qb  0  20f

* The post script needs twelve rising edges, so fourteen settled cycles are kept
.options method=trap
.control
tran 1p $&tstop $&tsave 6.25p
wrdata outputs.txt v(out_i) v(out_q) v(out_ib) v(out_qb)
.endc
.csparam tstop = {48*period}
.csparam tsave = {34*period}
.end
