* sensitivity_pinqo: least input and core current of pinqo_div

.param fin=4.2e9 vtop=0.4 emf=0.44
.csparam fin={fin}
.csparam vtop={vtop}

* supplies, split as at the top level
vddvco vddvco 0 {vdd}
vdddiv vdddiv 0 {vdd}
vddbuf vddbuf 0 {vdd}
vddref vddref 0 {vdd}

* 100 uA reference with its source resistance
iref vddref ibias 100u
rrefsource vddref ibias 1meg

* bias with every reference loaded
xbias vddvco 0 ibias rvco rdiv rbufi rbufq pinqo_bias
xvcoref rvco rvco 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 50 ohm differential generator
* emf is the open-circuit peak differential voltage, set by benches/compare/sensitivity.ctl.
.include benches/control/generator.sp

* divider core and buffers
xdiv vdddiv 0 ckp ckn rdiv ip in qp qn pinqo_div
xbufi vddbuf 0 ip in loip loin rbufi pinqo_buf
xbufq vddbuf 0 qp qn loqp loqn rbufq pinqo_buf

* mixer switch gates
xloadip loip 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xloadin loin 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xloadqp loqp 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xloadqn loqn 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* wire estimates between blocks, as at the top level
Cw_ip ip 0 6f
Cw_in in 0 6f
Cw_qp qp 0 6f
Cw_qn qn 0 6f
Cw_rvco rvco 0 12f
Cw_rdiv rdiv 0 12f
Cw_rbufi rbufi 0 12f
Cw_rbufq rbufq 0 12f
Cw_loip loip 0 10f
Cw_loin loin 0 10f
Cw_loqp loqp 0 10f
Cw_loqn loqn 0 10f

* defined start of both latches
.ic v(ip)={vdd-0.1} v(in)={vdd-0.4} v(qp)={vdd-0.1} v(qn)={vdd-0.4}
* the buffers' gates start with the coupling's share of the latch kick, so that the coupling capacitors hold
* no differential charge to decay through the judged window
.ic v(xbufi.gp)={0.712*vdd+0.13} v(xbufi.gn)={0.712*vdd-0.13} v(xbufq.gp)={0.712*vdd+0.13} v(xbufq.gn)={0.712*vdd-0.13}

.save v(ckp) v(ckn) v(loip) v(loin) v(loqp) v(loqn) v(genstep) i(vdddiv)
.save @m.xbias.xpc2.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set num_threads=1
.include benches/compare/sensitivity.ctl
.endc

.end
