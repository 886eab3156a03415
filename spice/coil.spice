* ============================================================================
* coil.spice  Tank coil, 3.715 nH pi model (not drawn)
* ============================================================================
* The one ideal element of the PLL: it stands for the off-cell inductor.
* Q is 10 at 3.2 GHz and 27 C. The series resistor carries aluminium's
* temperature coefficient, so Q is 13.5 at -40 C and 7.7 at 105 C.

.subckt coil a b
L1    a  mid  3.715n
R1    mid b   7.47  tc1=3.9e-3
Ca    a  0    40f
Cb    b  0    40f
.ends coil
