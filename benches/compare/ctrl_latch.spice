* ctrl_latch: pinqo_latch with its sizes as parameters, for comparison

* Pinqo's latch topology (cells/pinqo_latch.spice) outside the product: the same devices and nets, with the
* tails in 50 uA reference fingers (im for I_M, ix for I_X) and the load length as parameters. Every pair
* keeps pinqo_latch's current density: the sample pair 20/19 um a finger of I_M + 2 I_X, the hold and clock
* pairs 2 um a finger of I_M, the control pair 2 um a finger of I_X, four fingers each; the tails 5 um a
* finger at L 0.5. At im = 7, ix = 6 and loadlength = 26.5 it is pinqo_latch device for device.

.subckt ctrl_latch VDD VSS CKP CKN DP DN QP QN NB SX XO im=7 ix=6 loadlength=26.5

* loads
XRLP VDD QP VSS sky130_fd_pr__res_high_po w=5.73 l={loadlength} ; pinqo_latch's width; the length is the searched knob
XRLN VDD QN VSS sky130_fd_pr__res_high_po w=5.73 l={loadlength} ; pinqo_latch's width; the length is the searched knob

* sample pair
XMSP QN DP SX VSS sky130_fd_pr__nfet_01v8 w={20*(im + 2*ix)/19} l=0.15 nf=4 ad={0.145*20*(im + 2*ix)/19} as={0.2175*20*(im + 2*ix)/19} pd={20*(im + 2*ix)/19 + 1.16} ps={1.5*20*(im + 2*ix)/19 + 1.74} ; 20 um on 19 fingers in pinqo_latch
XMSN QP DN SX VSS sky130_fd_pr__nfet_01v8 w={20*(im + 2*ix)/19} l=0.15 nf=4 ad={0.145*20*(im + 2*ix)/19} as={0.2175*20*(im + 2*ix)/19} pd={20*(im + 2*ix)/19 + 1.16} ps={1.5*20*(im + 2*ix)/19 + 1.74} ; 20 um on 19 fingers in pinqo_latch

* hold pair
XMHP QN QP SH VSS sky130_fd_pr__nfet_01v8 w={2*im} l=0.15 nf=4 ad={0.29*im} as={0.435*im} pd={2*im + 1.16} ps={3*im + 1.74} ; regeneration on I_M alone, 2 um a finger
XMHN QP QN SH VSS sky130_fd_pr__nfet_01v8 w={2*im} l=0.15 nf=4 ad={0.29*im} as={0.435*im} pd={2*im + 1.16} ps={3*im + 1.74} ; regeneration on I_M alone, 2 um a finger

* clock pair on the main tail
XMCP SX CKP TM VSS sky130_fd_pr__nfet_01v8 w={2*im} l=0.15 nf=4 ad={0.29*im} as={0.435*im} pd={2*im + 1.16} ps={3*im + 1.74} ; 2 um a finger of I_M, the VCK replica's density
XMCN SH CKN TM VSS sky130_fd_pr__nfet_01v8 w={2*im} l=0.15 nf=4 ad={0.29*im} as={0.435*im} pd={2*im + 1.16} ps={3*im + 1.74} ; 2 um a finger of I_M, the VCK replica's density

* control pair
XMXP SX CKP TX VSS sky130_fd_pr__nfet_01v8 w={2*ix} l=0.15 nf=4 ad={0.29*ix} as={0.435*ix} pd={2*ix + 1.16} ps={3*ix + 1.74} ; 2 um a finger of I_X
XMXN XO CKN TX VSS sky130_fd_pr__nfet_01v8 w={2*ix} l=0.15 nf=4 ad={0.29*ix} as={0.435*ix} pd={2*ix + 1.16} ps={3*ix + 1.74} ; 2 um a finger of I_X

* tails
XMTM TM NB VSS VSS sky130_fd_pr__nfet_01v8 w={5*im} l=0.5 nf={im} ad={1.45*floor((im + 1)/2)} as={1.45*(floor(im/2) + 1)} pd={10.58*floor((im + 1)/2)} ps={10.58*(floor(im/2) + 1)} ; I_M, im reference fingers
XMTX TX NB VSS VSS sky130_fd_pr__nfet_01v8 w={5*ix} l=0.5 nf={ix} ad={1.45*floor((ix + 1)/2)} as={1.45*(floor(ix/2) + 1)} pd={10.58*floor((ix + 1)/2)} ps={10.58*(floor(ix/2) + 1)} ; I_X, ix reference fingers

.ends ctrl_latch
