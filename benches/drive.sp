* drive: divider and buffers from a 50 ohm differential source at 4.2 GHz

.param fin=4.2e9 vin=0.6 emf=0.66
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

.save v(ckp) v(ckn) v(loip) v(loin) v(loqp) v(loqn) v(genstep) i(vdddiv) i(vddbuf)
.save @m.xbias.xpc2.msky130_fd_pr__pfet_01v8_lvt[id]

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
let divides = 0
let refcycles = fin*time + v(genstep)
let tlo = 2/fin
let drift = 0
let weakest = 0
.include benches/control/division.ctl
let weakest = min(swings[0], swings[1])

* weaker buffer swing, zero unless the divider divides
let swing_mv = 1000*weakest*divides
echo "drive: divides $&divides"
echo "swing_mv = $&swing_mv"

* core current: VDD_DIV plus the reference from the bias output device
let width = inwin*(tb - ta)
let icore = -i(vdddiv) + abs(@m.xbias.xpc2.msky130_fd_pr__pfet_01v8_lvt[id])
let icore_ma = 1000*mean(width*(icore[0,np-2] + icore[1,np-1])/2)/mean(width)
let iref = abs(@m.xbias.xpc2.msky130_fd_pr__pfet_01v8_lvt[id])
let iref_ua = 1e6*mean(width*(iref[0,np-2] + iref[1,np-1])/2)/mean(width)
let vpins = v(ckp)-v(ckn)
let vin_mv = 500*(vecmax(vwin*vpins - 10*(1 - vwin)) - vecmin(vwin*vpins + 10*(1 - vwin)))
echo "drive: pins $&vin_mv mV peak differential"
* the divider's reference from the real bias block (plan: within 5 % of 50 uA at every corner)
echo "ref_div_ua = $&iref_ua"
echo "icore_ma = $&icore_ma"
* both buffers' supply current over the same window
let ibuf = -i(vddbuf)
let ibuf_ma = 1000*mean(width*(ibuf[0,np-2] + ibuf[1,np-1])/2)/mean(width)
echo "drive: VDD_BUF $&ibuf_ma mA"
.endc

.end
