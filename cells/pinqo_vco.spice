* pinqo_vco: LC VCO core

.subckt pinqo_vco VDD VSS VTUNE B1 B0 RREF TP TN

* stack at ss_cold, 1.71 V, means over the swing (vco bench, band 1, VTUNE 0.2 V):
* V_SG,p 0.74 + V_GS,n 0.59 + V_DS,tail 0.38; the plan's floor for V_DS,tail is 0.15 V
* cross-coupled PMOS pair
* lvt at L = 0.35 um, 120 um in 24 fingers: moderate inversion at half the tail, V_SG inside the ss_cold stack
xmp1 TP TN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
xmp2 TN TP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5

* cross-coupled NMOS pair
* lvt at L = 0.18 um, 190 um in 38 fingers: the larger gm of the two pairs, V_GS inside the ss_cold stack
xmn1 TP TN tail VSS sky130_fd_pr__nfet_01v8_lvt w=190 l=0.18 nf=38 ad=27.55 as=29 pd=201 ps=211.6
xmn2 TN TP tail VSS sky130_fd_pr__nfet_01v8_lvt w=190 l=0.18 nf=38 ad=27.55 as=29 pd=201 ps=211.6

* tail mirror
* 49 units against one: about 2.4 mA from the 50 uA reference, a small V_DS,sat at L = 0.5 um
xref RREF RREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail tail RREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=49 ad=1.45 as=1.45 pd=10.58 ps=10.58

* varactors
* Gate coupled to the tank and held near 0.28 V: the C-V step sits near VTUNE = 1.3 V and
* |V_GS| stays under 1.95 V at VTUNE = 1.6 V with full swing.
* Coupling capacitor 3.9 pF, over 4x the 0.95 pF of the inverted varactor.
xccp TP gp sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xvarp VTUNE gp VTUNE VDD sky130_fd_pr__pfet_01v8 w=230 l=0.5 nf=46 ad=33.35 as=34.8 pd=243.3 ps=253.9
xrgp gp vgate VSS sky130_fd_pr__res_high_po w=0.69 l=50
xccn TN gn sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xvarn VTUNE gn VTUNE VDD sky130_fd_pr__pfet_01v8 w=230 l=0.5 nf=46 ad=33.35 as=34.8 pd=243.3 ps=253.9
xrgn gn vgate VSS sky130_fd_pr__res_high_po w=0.69 l=50

* varactor gate bias
* VDD/6.3 from about 12 uA, filtered to 4 MHz
xrgtop VDD vgate VSS sky130_fd_pr__res_high_po w=0.35 l=160
xrgbot vgate VSS VSS sky130_fd_pr__res_high_po w=0.35 l=30
xcgate vgate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* band bank
* Bit 1 is two bit-0 cells.
xband0 TP TN B0 VDD VSS pinqo_band
xband1a TP TN B1 VDD VSS pinqo_band
xband1b TP TN B1 VDD VSS pinqo_band

* wire estimates
Cw_tp TP VSS 15f
Cw_tn TN VSS 15f
Cw_tail tail VSS 10f

.ends pinqo_vco
