* Artoq dividers' bench, divide2 sensitivity and divide16 count
* ============================================================================
* dividers.sp  divide2 and divide16 driven as by the followers
* ============================================================================
* Models, the bias block and both dividers are put in front of this deck,
* and one transient a point (input frequency and drive) is put in its
* control block, by benches/dividers.py. Each point starts from the
* operating point, where the drive is zero and the latches sit on their
* symmetric state, so a point passes only if the divider leaves that state
* and divides.

.param fin    = 3.2g
.param amp    = 0.19
.param common = 0.5

* ---------------------------------------------------------------- supplies and bias
* Each block has its own supply for its current. The bias block feeds
* divide2 as in the loop: its constant-gm ibias_div, nominally 50 uA, runs
* from 33 uA (res high, cold) to 83 uA (res low, hot) at the crossings.
Vdivide2   vdd2   0  {vdd}
Vdivide16  vdd16  0  {vdd}
Vbias      vddb   0  {vdd}
Ven        en     0  {vdd}
Vamp0      amp0   0  0
Vamp1      amp1   0  {vdd}
Xbias      en ibias_vco ibias_drv ibias_div ibias_pd iref vmid vvar0 vvar1 vvar2
+          vset amp0 amp1 vddb 0 bias
Vibias     ibias_div  ibias  0

* The other bias outputs into resistors near their loads' levels
Rvco       vddb   ibias_vco  5k
Rdriver    vddb   ibias_drv  5k
Rdetector  ibias_pd  0  20k
Riref      iref   0  28.8k

* ---------------------------------------------------------------- drive
* The followers' sources, near 0.5 V, through their 40 to 55 ohm output
* impedance. amp is the peak on each side: 0.19 V at the 0.45 V tank set
* point, 0.31 to 0.33 V at the largest tank swing (0.83 V).
Vdrive_p   drive_p  0  sin({common} {amp} {fin} 0 0 0)
Vdrive_n   drive_n  0  sin({common} {amp} {fin} 0 0 180)
Rsource_p  drive_p  in_p  50
Rsource_n  drive_n  in_n  50

* ---------------------------------------------------------------- blocks
Xdivide2   in_p in_n half ibias vdd2 0  divide2
Xdivide16  half fb tap vdd16 0          divide16

* ---------------------------------------------------------------- loads
* fb clocks the PFD's flop and tap the logic's counter, wire included
Cload_half half 0 5f
Cload_fb   fb   0 30f
Cload_tap  tap  0 30f

.options method=trap

.control
* points
.endc

.end
