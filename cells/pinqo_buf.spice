* pinqo_buf: CML output buffer

.subckt pinqo_buf VDD VSS INP INN OUTP OUTN RREF

* loads
* 5.73 um wide for 0.35 mA/um at the full 2 mA; 4.5 um long for about 325 Ohm at 27 C, which leaves
* 40 mV over the 450 mV target at ss_hot, where the 2.1 GHz output pole is lowest
xrlp VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=4.5
xrln VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=4.5

* input pair
* 16 fingers of 2 um at minimum L: moderate inversion at 1 mA a side, so the latch's 0.25-0.3 V steers
* most of the tail; wider only loads the latch more for a few mV
xmp OUTN INP tail VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xmn OUTP INN tail VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22

* tail mirror
* Unit of two 2/0.4 um fingers, so the kit's width-dependent threshold term is equal in diode and tail.
* The tail is 41 units, not 40: at 0.3-0.55 V of V_DS against the diode's 0.85 V a unit carries 3-8 % less
* (the kit's output conductance, nearly the same at L = 0.8 um).
* L = 0.4 um gives 0.14 V of V_DSAT, half the tail's V_DS at ss_cold with the input at 1.25 V.
* mult gives the kit's mismatch the whole tail area, as m copies share one draw.
* Drawn in three rows common-centroid about the diode; an odd tail cannot stand symmetric about one
* diode unit, so one tail unit's two fingers sit at the two ends of the middle row (layout/pinqo_buf.tcl).
xmtail tail RREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 mult=41 m=41
xmdiode RREF RREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

.ends pinqo_buf
