* pinqo_div: divide-by-two core

.subckt pinqo_div VDD VSS CKP CKN IBIAS IP IN QP QN

* clock coupling
* c1 is the bottom plate (metal 3), placed on the VCO side so that its parasitic loads the tank, not the gates.
XCCP ckpg CKP sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 0.4 pF, 87 % of the pin swing reaches the gates
XCCN ckng CKN sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 0.4 pF, 87 % of the pin swing reaches the gates
XRBP ckpg vck VSS sky130_fd_pr__res_high_po w=0.69 l=20 ; 10 kohm, corner at 40 MHz with the gate load
XRBN ckng vck VSS sky130_fd_pr__res_high_po w=0.69 l=20 ; 10 kohm, corner at 40 MHz with the gate load

* tail reference
XMNB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one 50 uA unit finger of the tails
XCNB IBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF holds NB against the tails' drain ripple at 2 f_LO

* clock common mode
* VCK is a replica of the clock pair at its crossing density, stacked on R_T, so the tails keep V_DS = V(tr).
XRK VDD vck VSS sky130_fd_pr__res_high_po w=0.69 l=26 ; 62.5 uA with R_T
XMK vck vck tr VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; one finger at the clock pair's crossing density, 9 uA/um
XRT tr VSS VSS sky130_fd_pr__res_high_po w=0.69 l=9 ; tail V_DS near 0.3 V at tt

* master samples on CKP
Xmaster VDD VSS ckpg ckng QN QP IP IN IBIAS sxm sxs pinqo_latch

* slave samples on CKN
Xslave VDD VSS ckng ckpg IP IN QP QN IBIAS sxs sxm pinqo_latch

.ends pinqo_div
