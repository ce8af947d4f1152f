* pinqo_latch: CML latch with control pair

.subckt pinqo_latch VDD VSS CKP CKN DP DN QP QN NB SX XO

* loads
XRLP VDD QP VSS sky130_fd_pr__res_high_po w=2.85 l=5.2 ; 740 ohm: I_M*R_L near 300 mV at ff_cold, 1 mA*R_L under V_th at ss_cold
XRLN VDD QN VSS sky130_fd_pr__res_high_po w=2.85 l=5.2 ; 740 ohm: I_M*R_L near 300 mV at ff_cold, 1 mA*R_L under V_th at ss_cold

* sample pair
XMSP QN DP SX VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; switches 1 mA fully on a 250 mV hold swing
XMSN QP DN SX VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; switches 1 mA fully on a 250 mV hold swing

* hold pair
XMHP QN QP SH VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; gm*R_L above 1 at the clock crossing, for a 150 mV input
XMHN QP QN SH VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; gm*R_L above 1 at the clock crossing, for a 150 mV input

* clock pair on the main tail
XMCP SX CKP TM VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 ; 25 uA/um at the crossing, copied by the VCK replica
XMCN SH CKN TM VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 ; 25 uA/um at the crossing, copied by the VCK replica

* control pair
XMXP SX CKP TX VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 ; half the clock pair for half its current, same tail V_DS
XMXN XO CKN TX VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 ; half the clock pair for half its current, same tail V_DS

* tails
XMTM TM NB VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 ; I_M = 0.5 mA, ten 50 uA reference fingers
XMTX TX NB VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 ; I_X = 0.25 mA, five reference fingers

.ends pinqo_latch
