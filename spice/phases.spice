* ============================================================================
* phases.spice  Drawn cell: polyphase network and four buffers
* ============================================================================
* The subcircuit that layout/phases.py draws. Stage 3's branches give Q, I,
* Qb and Ib in drawn order, each buffer under its own branch.

.subckt phases in_p in_n out_i out_q out_ib out_qb vdd vss
xnetwork   in_p in_n network_i network_q network_ib network_qb vdd vss polyphase
xbuffer_q  network_q  out_q  vdd vss buffer
xbuffer_i  network_i  out_i  vdd vss buffer
xbuffer_qb network_qb out_qb vdd vss buffer
xbuffer_ib network_ib out_ib vdd vss buffer
.ends phases
