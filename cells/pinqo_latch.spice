* pinqo_latch: CML latch with control pair

.subckt pinqo_latch VDD VSS CKP CKN DP DN QP QN NB SX XO

* loads
XRLP VDD QP VSS sky130_fd_pr__res_high_po w=5.73 l=14 ; about 0.83 kohm: free-running x 2 near 4.48 GHz at tt with the drawn buffers, so that 4.6 GHz still divides at ss_hot; hold swing 0.42 V at tt
XRLN VDD QN VSS sky130_fd_pr__res_high_po w=5.73 l=14 ; about 0.83 kohm: free-running x 2 near 4.48 GHz at tt with the drawn buffers, so that 4.6 GHz still divides at ss_hot; hold swing 0.42 V at tt

* sample pair
XMSP QN DP SX VSS sky130_fd_pr__nfet_01v8 w=30 l=0.2 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 ; L = 0.2 um: twice the 20/0.15 pair's area and a smaller short-channel mismatch term, 0.65 times its offset; its gate load holds the free-running frequency in the band
XMSN QP DN SX VSS sky130_fd_pr__nfet_01v8 w=30 l=0.2 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 ; L = 0.2 um: twice the 20/0.15 pair's area and a smaller short-channel mismatch term, 0.65 times its offset; its gate load holds the free-running frequency in the band

* hold pair
XMHP QN QP SH VSS sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=6 ad=3.045 as=4.06 pd=22.74 ps=30.32 ; regeneration on I_M alone, at the earlier density of 0.024 mA/um
XMHN QP QN SH VSS sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=6 ad=3.045 as=4.06 pd=22.74 ps=30.32 ; regeneration on I_M alone, at the earlier density of 0.024 mA/um

* clock pair on the main tail
XMCP SX CKP TM VSS sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=6 ad=3.045 as=4.06 pd=22.74 ps=30.32 ; steers I_M on a small clock, 9 uA/um at the crossing as the VCK replica
XMCN SH CKN TM VSS sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=6 ad=3.045 as=4.06 pd=22.74 ps=30.32 ; steers I_M on a small clock, 9 uA/um at the crossing as the VCK replica

* control pair
XMXP SX CKP TX VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32 ; near the clock pair's density, so its tail sees the same V_DS
XMXN XO CKN TX VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32 ; near the clock pair's density, so its tail sees the same V_DS

* tails
XMTM TM NB VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 ; I_M = 0.5 mA, ten 50 uA reference fingers: 0.42 V of hold swing at tt
XMTX TX NB VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=0.5 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9 ; I_X = 0.45 mA, nine fingers: the sample pair runs on 1.4 mA, hold/sample 0.36 as before

.ends pinqo_latch
