* scl_latch: conventional CML latch for comparison

* The comparison cell for pinqo_latch, outside the product: the same loads, sample and hold pairs, the control
* pair removed, and one tail that both pairs share. Its size in 50 uA reference fingers is the parameter
* fingers, 13 by default (pinqo_latch's I_M + I_X); the clock pair follows it at 2 um a finger. The loads are
* pinqo_latch's at loadlength = 26.5 um, and the sample and hold pairs at sw = 20 and hw = 14 um.

.subckt scl_latch VDD VSS CKP CKN DP DN QP QN NB fingers=13 loadlength=26.5 sw=20 hw=14

* loads
XRLP VDD QP VSS sky130_fd_pr__res_high_po w=5.73 l={loadlength} ; pinqo_latch's width, 1.57 kohm at 26.5 um
XRLN VDD QN VSS sky130_fd_pr__res_high_po w=5.73 l={loadlength} ; pinqo_latch's width, 1.57 kohm at 26.5 um

* sample pair
XMSP QN DP SX VSS sky130_fd_pr__nfet_01v8 w={sw} l=0.15 nf=4 ad={0.145*sw} as={0.2175*sw} pd={sw + 1.16} ps={1.5*sw + 1.74} ; pinqo_latch's sample pair at sw = 20
XMSN QP DN SX VSS sky130_fd_pr__nfet_01v8 w={sw} l=0.15 nf=4 ad={0.145*sw} as={0.2175*sw} pd={sw + 1.16} ps={1.5*sw + 1.74} ; pinqo_latch's sample pair at sw = 20

* hold pair
XMHP QN QP SH VSS sky130_fd_pr__nfet_01v8 w={hw} l=0.15 nf=4 ad={0.145*hw} as={0.2175*hw} pd={hw + 1.16} ps={1.5*hw + 1.74} ; pinqo_latch's hold pair at hw = 14
XMHN QP QN SH VSS sky130_fd_pr__nfet_01v8 w={hw} l=0.15 nf=4 ad={0.145*hw} as={0.2175*hw} pd={hw + 1.16} ps={1.5*hw + 1.74} ; pinqo_latch's hold pair at hw = 14

* clock pair
* 2 um a tail finger is the density of pinqo_latch's clock and control pairs, which the VCK replica copies; at
* 13 fingers the clock gates carry pinqo_div's gate load.
XMCP SX CKP T VSS sky130_fd_pr__nfet_01v8 w={2*fingers} l=0.15 nf=4 ad={0.29*fingers} as={0.435*fingers} pd={2*fingers + 1.16} ps={3*fingers + 1.74} ; steers the tail, 2 um a finger
XMCN SH CKN T VSS sky130_fd_pr__nfet_01v8 w={2*fingers} l=0.15 nf=4 ad={0.29*fingers} as={0.435*fingers} pd={2*fingers + 1.16} ps={3*fingers + 1.74} ; steers the tail, 2 um a finger

* tail
XMT T NB VSS VSS sky130_fd_pr__nfet_01v8 w={5*fingers} l=0.5 nf={fingers} ad={1.45*floor((fingers + 1)/2)} as={1.45*(floor(fingers/2) + 1)} pd={10.58*floor((fingers + 1)/2)} ps={10.58*(floor(fingers/2) + 1)} ; the comparison's knob, 50 uA reference fingers of pinqo_latch's tails

.ends scl_latch
