* scl_div: conventional divide-by-two for comparison

* The comparison divider for pinqo_div, outside the product: two scl_latch cells with pinqo_div's clock
* coupling, clock common mode and tail reference, device for device. fingers sets each latch's tail,
* loadlength its loads, and sw and hw its sample and hold pairs' widths.

.subckt scl_div VDD VSS CKP CKN IBIAS IP IN QP QN fingers=13 loadlength=26.5 sw=20 hw=14

* clock coupling
XCCP ckpg CKP sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; pinqo_div's 0.4 pF
XCCN ckng CKN sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; pinqo_div's 0.4 pF
XRBP ckpg vck VSS sky130_fd_pr__res_high_po w=0.69 l=20 ; pinqo_div's 10 kohm
XRBN ckng vck VSS sky130_fd_pr__res_high_po w=0.69 l=20 ; pinqo_div's 10 kohm

* tail reference
XMNB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one 50 uA unit finger of the tails
XCNB IBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; pinqo_div's 1 pF on NB

* clock common mode
XRK VDD vck VSS sky130_fd_pr__res_high_po w=0.69 l=26 ; pinqo_div's VCK replica
XMK vck vck tr VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; pinqo_div's VCK replica
XRT tr VSS VSS sky130_fd_pr__res_high_po w=0.69 l=9 ; pinqo_div's VCK replica

* master samples on CKP
Xmaster VDD VSS ckpg ckng QN QP IP IN IBIAS scl_latch fingers={fingers} loadlength={loadlength} sw={sw} hw={hw}

* slave samples on CKN
Xslave VDD VSS ckng ckpg IP IN QP QN IBIAS scl_latch fingers={fingers} loadlength={loadlength} sw={sw} hw={hw}

.ends scl_div
