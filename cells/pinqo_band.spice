* pinqo_band: switched tank capacitor

.subckt pinqo_band TP TN B VDD VSS

* bias inverter
* Pulling the switch nodes to the inverse of B holds an off switch at V_GS = -VDD with
* its junctions reverse-biased, so the tank swing cannot turn it on.
xinvn bn B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp bn B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* coupling capacitors
* 0.19 pF each: 0.095 pF differential per bit when on
xcp TP sp sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3
xcn TN sn sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3

* switch
* 76 um in 16 fingers: a few ohms on, so the switched capacitor's Q stays well above the tank's
xsw sp B sn VSS sky130_fd_pr__nfet_01v8 w=76 l=0.15 nf=16 ad=11.02 as=12.4 pd=80.64 ps=90.72

* switch node pulls
* About 24 kOhm: far above the 0.2 kOhm of the coupling capacitor at 4 GHz
xrp sp bn VSS sky130_fd_pr__res_high_po w=0.69 l=50
xrn sn bn VSS sky130_fd_pr__res_high_po w=0.69 l=50

.ends pinqo_band
