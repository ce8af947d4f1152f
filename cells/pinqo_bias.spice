* pinqo_bias: reference current mirrors

.subckt pinqo_bias VDD VSS IBIAS RVCO RDIV RBUFI RBUFQ

* input diode and sink
* Two units against one: the 100 uA input sets 50 uA in the PMOS branch.
* L = 2 um for matching, W/L = 10 for a V_GS near 0.75 V, close to the sink's V_DS.
xnin IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 mult=2 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnsink nc IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 mult=1 m=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* PMOS reference with low-voltage cascode
* The drop across the resistor (about 0.3 V at 50 uA) sets the V_SD of the mirror
* devices, so the reference and every output see the same V_SD at any load and supply.
* Without the cascodes the outputs move by up to 16 % (ff_cold, 1.89 V).
* lvt keeps V_SG near 0.7 V, so the sink keeps 0.5 V of V_DS at ss_cold, 1.71 V.
xpref na nb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 mult=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcas nb nc na VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 mult=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrcas nb nc VSS sky130_fd_pr__res_high_po w=1 l=16

* outputs, 50 uA each
* Mirror L = 1 um for matching at W/L = 32 (V_ov near 0.2 V), cascode L = 0.5 um.
xpm1 m1 nb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 mult=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc1 RVCO nc m1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 mult=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpm2 m2 nb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 mult=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc2 RDIV nc m2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 mult=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpm3 m3 nb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 mult=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc3 RBUFI nc m3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 mult=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpm4 m4 nb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 mult=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc4 RBUFQ nc m4 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 mult=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire estimates
Cw_nb nb VSS 20f
Cw_nc nc VSS 20f

.ends pinqo_bias
