* pinqo_latch: CML latch with control pair

.subckt pinqo_latch VDD VSS CKP CKN DP DN QP QN NB SX XO

* loads
XRLP VDD QP VSS sky130_fd_pr__res_high_po w=5.73 l=26.5 ; about 1.57 kohm, 150 um2 each: the loads set most of the I/Q offset; free-running x 2 near 4.45 GHz at tt, extracted
XRLN VDD QN VSS sky130_fd_pr__res_high_po w=5.73 l=26.5 ; about 1.57 kohm, 150 um2 each: the loads set most of the I/Q offset; free-running x 2 near 4.45 GHz at tt, extracted

* sample pair
XMSP QN DP SX VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; gain for tracking at 4.6 GHz, ss_hot
XMSN QP DN SX VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; gain for tracking at 4.6 GHz, ss_hot

* hold pair
XMHP QN QP SH VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 ; regeneration on I_M alone; narrow, so the outputs carry less capacitance
XMHN QP QN SH VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 ; regeneration on I_M alone; narrow, so the outputs carry less capacitance

* clock pair on the main tail
XMCP SX CKP TM VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 ; steers I_M on a small clock, 9 uA/um at the crossing as the VCK replica
XMCN SH CKN TM VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 ; steers I_M on a small clock, 9 uA/um at the crossing as the VCK replica

* control pair
XMXP SX CKP TX VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; near the clock pair's density, so its tail sees the same V_DS
XMXN XO CKN TX VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; near the clock pair's density, so its tail sees the same V_DS

* tails
XMTM TM NB VSS VSS sky130_fd_pr__nfet_01v8 w=35 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32 ; I_M = 0.35 mA, seven 50 uA reference fingers: 0.55 V of hold swing at tt
XMTX TX NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 ; I_X = 0.3 mA, six fingers: the sample pair runs on 0.95 mA for the output slope that I/Q matching needs

.ends pinqo_latch
