* ============================================================================
* chargepump.spice  Cascoded charge pump, steering switches, dump buffer
* ============================================================================

.subckt chargepump up upb dn dnb iref vctrl hold vmid icp0 icp1 vdd vss

* reference, wide-swing stack
XMref      ref_s   iref    vss     vss  sky130_fd_pr__nfet_01v8       w=4    l=2          m=4  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 4 units of 6.25 uA
XMrefc     iref    ncasc   ref_s   vss  sky130_fd_pr__nfet_01v8       w=4    l=1          m=4  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ cascode, same density as the outputs'

* cascode biases
XMpcl      pcasc   iref    vss     vss  sky130_fd_pr__nfet_01v8       w=4    l=2               ad=1.16  as=1.16  pd=8.58  ps=8.58  $ one unit, 6.25 uA
XMpcd      pcasc   pcasc   vdd     vdd  sky130_fd_pr__pfet_01v8       w=1.5  l=1               ad=0.435 as=0.435 pd=3.58  ps=3.58  $ weak diode, sources sit 0.2 V below vdd
XMncs      ncasc   pcasc   vdd     vdd  sky130_fd_pr__pfet_01v8       w=1.5  l=1               ad=0.435 as=0.435 pd=3.58  ps=3.58  $ copy of the diode, 6.25 uA
XMncd      ncasc   ncasc   vss     vss  sky130_fd_pr__nfet_01v8       w=1    l=2               ad=0.29  as=0.29  pd=2.58  ps=2.58  $ weak diode, sources sit 0.18 V above vss

* code leg, 3 + icp units of 6.25 uA
XMcf       code_f  iref    vss     vss  sky130_fd_pr__nfet_01v8       w=4    l=2          m=3  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ fixed 3 units
XMcfc      code_d  ncasc   code_f  vss  sky130_fd_pr__nfet_01v8       w=4    l=1          m=3  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ one cascode per unit keeps every code at one density
XMc0       code_a  iref    vss     vss  sky130_fd_pr__nfet_01v8       w=4    l=2               ad=1.16  as=1.16  pd=8.58  ps=8.58  $ icp0 unit
XMc0c      code_a2 ncasc   code_a  vss  sky130_fd_pr__nfet_01v8       w=4    l=1               ad=1.16  as=1.16  pd=8.58  ps=8.58  $ cascode
XMs0       code_d  icp0    code_a2 vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15            ad=0.29  as=0.29  pd=2.58  ps=2.58  $ above the cascode, off the unit's drain
XMc1       code_b  iref    vss     vss  sky130_fd_pr__nfet_01v8       w=4    l=2          m=2  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ icp1 units
XMc1c      code_b2 ncasc   code_b  vss  sky130_fd_pr__nfet_01v8       w=4    l=1          m=2  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ cascode
XMs1       code_d  icp1    code_b2 vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15       m=2  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ above the cascode
XMhold     pbias   holdb   code_d  vss  sky130_fd_pr__nfet_01v8       w=2    l=0.15            ad=0.58  as=0.58  pd=4.58  ps=4.58  $ opens the leg in hold, both sources stop

* up gate line
XMpb       pb_s    pbias   vdd     vdd  sky130_fd_pr__pfet_01v8       w=16   l=2          m=4  ad=4.64  as=4.64  pd=32.6  ps=32.6  $ 4 units of 6.25 uA
XMpbc      pbias   pcasc   pb_s    vdd  sky130_fd_pr__pfet_01v8       w=16   l=1          m=4  ad=4.64  as=4.64  pd=32.6  ps=32.6  $ cascode, same density as the output's

* down gate line
XMpl       pl_s    pbias   vdd     vdd  sky130_fd_pr__pfet_01v8       w=16   l=2          m=4  ad=4.64  as=4.64  pd=32.6  ps=32.6  $ 1:1 copy of the up diode
XMplc      dbias   pcasc   pl_s    vdd  sky130_fd_pr__pfet_01v8       w=16   l=1          m=4  ad=4.64  as=4.64  pd=32.6  ps=32.6  $ cascode
XMnd       nd_s    dbias   vss     vss  sky130_fd_pr__nfet_01v8       w=4    l=2          m=4  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 4 units
XMndc      dbias   ncasc   nd_s    vss  sky130_fd_pr__nfet_01v8       w=4    l=1          m=4  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ cascode

* up source
XMup       up_s    pbias   vdd     vdd  sky130_fd_pr__pfet_01v8       w=16   l=2          m=16 ad=4.64  as=4.64  pd=32.6  ps=32.6  $ 4x the gate line, 100 uA
XMupc      up_d    pcasc   up_s    vdd  sky130_fd_pr__pfet_01v8       w=16   l=1    nf=2 m=16 ad=2.32  as=4.64  pd=16.6  ps=33.2  $ cascode, shared drain halves the switched node

* down source
XMdn       dn_s    dbias   vss     vss  sky130_fd_pr__nfet_01v8       w=4    l=2          m=16 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 4x the gate line, 100 uA
XMdnc      dn_d    ncasc   dn_s    vss  sky130_fd_pr__nfet_01v8       w=4    l=1    nf=2 m=16 ad=0.58  as=1.16  pd=4.58  ps=9.16  $ cascode, shared drain halves the switched node

* steering switches
* The PMOS pair sits in its own well on up_d and the NMOS pair has a low
* threshold, so each switch turns on and off well inside the edges of up,
* upb, dn and dnb over the whole control range.
XMuo       vctrl   upb     up_d    up_d sky130_fd_pr__pfet_01v8       w=12   l=0.15            ad=3.48  as=3.48  pd=24.6  ps=24.6  $ own well on its source, no body effect
XMud       dump    up      up_d    up_d sky130_fd_pr__pfet_01v8       w=12   l=0.15            ad=3.48  as=3.48  pd=24.6  ps=24.6  $ twin on the dump node
XMdo       vctrl   dn      dn_d    vss  sky130_fd_pr__nfet_01v8_lvt   w=12   l=0.15            ad=3.48  as=3.48  pd=24.6  ps=24.6  $ same gate area as the up switch
XMdd       dump    dnb     dn_d    vss  sky130_fd_pr__nfet_01v8_lvt   w=12   l=0.15            ad=3.48  as=3.48  pd=24.6  ps=24.6  $ twin on the dump node

* dump buffer, NMOS input half
* The buffer holds dump at vctrl while the pulses overlap. It can't take a
* whole pump current, so dump drifts through a long one-sided pulse, and a
* 0.5 ns pulse delivers about 20% less charge than its width times Icp.
XMtn       tail_n  iref    vss     vss  sky130_fd_pr__nfet_01v8       w=4    l=2          m=2  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 12.5 uA tail
XMin1      mir_n   vctrl   tail_n  vss  sky130_fd_pr__nfet_01v8       w=4    l=0.5             ad=1.16  as=1.16  pd=8.58  ps=8.58  $ follows vctrl from mid-rail up
XMin2      dump    dump    tail_n  vss  sky130_fd_pr__nfet_01v8       w=4    l=0.5             ad=1.16  as=1.16  pd=8.58  ps=8.58  $ feedback side
XMln1      mir_n   mir_n   vdd     vdd  sky130_fd_pr__pfet_01v8_lvt   w=4    l=1               ad=1.16  as=1.16  pd=8.58  ps=8.58  $ low-threshold load keeps the pair saturated at 1.35 V
XMln2      dump    mir_n   vdd     vdd  sky130_fd_pr__pfet_01v8_lvt   w=4    l=1               ad=1.16  as=1.16  pd=8.58  ps=8.58  $ mirror output

* dump buffer, PMOS input half
XMtp       tail_p  pcasc   vdd     vdd  sky130_fd_pr__pfet_01v8       w=1.5  l=1          m=2  ad=0.435 as=0.435 pd=3.58  ps=3.58  $ 2x the cascode-bias diode, 12.5 uA
XMip1      mir_p   vctrl   tail_p  vdd  sky130_fd_pr__pfet_01v8_lvt   w=8    l=0.5             ad=2.32  as=2.32  pd=16.6  ps=16.6  $ follows vctrl from mid-rail down
XMip2      dump    dump    tail_p  vdd  sky130_fd_pr__pfet_01v8_lvt   w=8    l=0.5             ad=2.32  as=2.32  pd=16.6  ps=16.6  $ feedback side
XMlp1      mir_p   mir_p   vss     vss  sky130_fd_pr__nfet_01v8       w=2    l=1               ad=0.58  as=0.58  pd=4.58  ps=4.58  $ mirror load
XMlp2      dump    mir_p   vss     vss  sky130_fd_pr__nfet_01v8       w=2    l=1               ad=0.58  as=0.58  pd=4.58  ps=4.58  $ mirror output
XCdump     dump    vss                  sky130_fd_pr__cap_mim_m3_1    w=16 l=16                                                        $ 0.5 pF holds dump through a pulse

* hold to vmid
XMhn       holdb   hold    vss     vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15            ad=0.29  as=0.29  pd=2.58  ps=2.58  $ minimum inverter
XMhp       holdb   hold    vdd     vdd  sky130_fd_pr__pfet_01v8       w=2    l=0.15            ad=0.58  as=0.58  pd=4.58  ps=4.58  $ minimum inverter
XMvn       vctrl   hold    vmid    vss  sky130_fd_pr__nfet_01v8       w=4    l=0.5             ad=1.16  as=1.16  pd=8.58  ps=8.58  $ pulls vctrl up to vmid
XMvp       vctrl   holdb   vmid    vdd  sky130_fd_pr__pfet_01v8_lvt   w=4    l=0.5             ad=1.16  as=1.16  pd=8.58  ps=8.58  $ pulls vctrl down to vmid

.ends chargepump
