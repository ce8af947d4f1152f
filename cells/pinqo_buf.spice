* pinqo_buf: CML output buffer

.subckt pinqo_buf VDD VSS INP INN OUTP OUTN RREF

* input coupling
* The latch's DC offset stays out of the buffer; c0 (the top plate) is on the latch side, so the bottom
* plate's parasitic loads the gate, not the latch output.
xccp INP gp sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; about 0.8 pF: more of the latch swing reaches the gate, so the pair's offset moves the output crossings less
xccn INN gn sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; about 0.8 pF: more of the latch swing reaches the gate, so the pair's offset moves the output crossings less

* gate bias
xrgp gp vcm VSS sky130_fd_pr__res_high_po w=0.69 l=7 ; about 3.7 kohm: about 3.4 ns with the coupling capacitor and the gate
xrgn gn vcm VSS sky130_fd_pr__res_high_po w=0.69 l=7 ; about 3.7 kohm: about 3.4 ns with the coupling capacitor and the gate
xrcmt VDD vcm VSS sky130_fd_pr__res_high_po w=0.69 l=60 ; with the lower one 0.71 VDD, near the latch's common mode that biased the gates before, at 18 uA
xrcmb vcm VSS VSS sky130_fd_pr__res_high_po w=0.69 l=150 ; with the upper one 0.71 VDD, near the latch's common mode that biased the gates before, at 18 uA
xccm vcm VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; about 0.45 pF holds vcm against the gates' common-mode current at 2 f_LO

* loads
* Each side two resistors in parallel, about five times the area of the single 4.5 um load before at
* 6 % more resistance: the loads' mismatch moves the output crossings. 5.73 um wide, 0.17 mA/um each
* at the full 2 mA; 11 um long for about 340 Ohm a side at 27 C. At 9.25 um (292 Ohm) the drive bench
* read 426 mV at ss_hot, under the 450 mV target; at 11 um it reads 459 mV (doc/design-notes.md).
* Drawn in one row, P N dummy N P with a dummy at each end (layout/pinqo_buf.tcl).
xrlp1 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=11
xrlp2 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=11
xrln1 VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=11
xrln2 VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=11

* input pair
xmp OUTN gp tail VSS sky130_fd_pr__nfet_01v8 w=48 l=0.25 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 ; 48/0.25 um for a small offset: with the latch's offset coupled out, the pair's own offset moves the output crossings; 8 um fingers, as the kit draws mismatch per finger once extracted
xmn OUTP gn tail VSS sky130_fd_pr__nfet_01v8 w=48 l=0.25 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 ; 48/0.25 um for a small offset: with the latch's offset coupled out, the pair's own offset moves the output crossings; 8 um fingers, as the kit draws mismatch per finger once extracted

* tail mirror
* Drawn in three rows of 14 fingers, common-centroid about the diode finger; 41 cannot stand symmetric
* about one finger, so the middle row has 6 tail fingers left of the diode and 7 right of it
* (layout/pinqo_buf.tcl). mult gives the kit's mismatch the whole tail area, as m copies share one draw.
xmtail tail RREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=41 m=41 ; 41 one-finger units of 4/0.4 um, not 40: at 0.3-0.55 V of V_DS against the diode's 0.85 V a unit carries 3-8 % less (the kit's output conductance, nearly the same at L = 0.8 um); L = 0.4 um gives 0.14 V of V_DSAT, half the tail's V_DS at ss_cold with the input at 1.25 V
xmdiode RREF RREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one finger of the tail's 4 um, so the kit's width-dependent threshold term is equal in diode and tail

.ends pinqo_buf
