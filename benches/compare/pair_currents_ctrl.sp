* pair_currents_ctrl: hold and sample pair currents of Pinqo's latch topology at other sizes

.param fin=4.2e9 vin=0.2 emf=0.22 im=7 ix=6 loadlength=26.5
* im and ix are the tails I_M and I_X in 50 uA fingers, loadlength the loads' length (um); the defaults are
* pinqo_div's sizes.
.csparam fin={fin}
.csparam vin={vin}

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
* emf is the open-circuit peak differential voltage; the control section sets it for vin at the pins.
.include benches/control/generator.sp

* divider core and buffers
* ctrl_div is pinqo_div's topology with its sizes as parameters, outside the product; its inner devices carry
* pinqo_div's names.
.include benches/compare/ctrl_latch.spice
.include benches/compare/ctrl_div.spice
xdiv vdddiv 0 ckp ckn rdiv ip in qp qn ctrl_div im={im} ix={ix} loadlength={loadlength}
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

.save v(ckp) v(ckn) v(loip) v(loin) v(loqp) v(loqn) v(genstep)
.save @m.xdiv.xmaster.xmsp.msky130_fd_pr__nfet_01v8[id]
.save @m.xdiv.xmaster.xmsn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdiv.xmaster.xmhp.msky130_fd_pr__nfet_01v8[id]
.save @m.xdiv.xmaster.xmhn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdiv.xmaster.xmtm.msky130_fd_pr__nfet_01v8[id]
.save @m.xdiv.xmaster.xmtx.msky130_fd_pr__nfet_01v8[id]
.save @m.xdiv.xslave.xmsp.msky130_fd_pr__nfet_01v8[id]
.save @m.xdiv.xslave.xmsn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdiv.xslave.xmhp.msky130_fd_pr__nfet_01v8[id]
.save @m.xdiv.xslave.xmhn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdiv.xslave.xmtm.msky130_fd_pr__nfet_01v8[id]
.save @m.xdiv.xslave.xmtx.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1

* set the generator for vin at the pins
ac lin 1 $&fin $&fin
let gain = mag(v(ckp)-v(ckn))
let emfset = vin/gain
alterparam emf = $&emfset
reset

* settle 4 ns, judge the last 20 LO periods
let tend = 4e-9 + 40/fin
tran 2p $&tend 0 2p
let vi = v(loip)-v(loin)
let vq = v(loqp)-v(loqn)

* correct division against the generator's phase, with its step
let refcycles = fin*time + v(genstep)
let tlo = 2/fin
let drift = 0
.include benches/control/division.ctl
echo "pair_currents: divides $&divides"
.include benches/compare/pair_currents.ctl

* tails against both pairs
* The pairs carry all that the tails sink, so their sum checks the probes.
let itails = @m.xdiv.xmaster.xmtm.msky130_fd_pr__nfet_01v8[id] + @m.xdiv.xmaster.xmtx.msky130_fd_pr__nfet_01v8[id]
let itails = itails + @m.xdiv.xslave.xmtm.msky130_fd_pr__nfet_01v8[id] + @m.xdiv.xslave.xmtx.msky130_fd_pr__nfet_01v8[id]
let tails_ua = 0.5e6*mean(width*(itails[0,np-2] + itails[1,np-1])/2)/mean(width)
let pairs_tails = (hold_ua + sample_ua)/tails_ua
echo "pair_currents: one latch's tails $&tails_ua uA"
if divides > 0.5
  echo "pairs_tails = $&pairs_tails"
end
.endc

.end
