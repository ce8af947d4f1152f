* ctrl_div: pinqo_div with its latches' sizes as parameters, for comparison

* Pinqo's divider topology (cells/pinqo_div.spice) outside the product: pinqo_div's clock coupling, clock
* common mode and tail reference, device for device, around two ctrl_latch cells whose sizes are the
* parameters im, ix and loadlength (benches/compare/ctrl_latch.spice). At im = 7, ix = 6 and
* loadlength = 26.5 it is pinqo_div.

.subckt ctrl_div VDD VSS CKP CKN IBIAS IP IN QP QN im=7 ix=6 loadlength=26.5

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
Xmaster VDD VSS ckpg ckng QN QP IP IN IBIAS sxm sxs ctrl_latch im={im} ix={ix} loadlength={loadlength}

* slave samples on CKN
Xslave VDD VSS ckng ckpg IP IN QP QN IBIAS sxs sxm ctrl_latch im={im} ix={ix} loadlength={loadlength}

.ends ctrl_div
