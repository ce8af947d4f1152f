* div: divider core from a 50 ohm differential source

.param fin=4.2e9 vin=0.6 emf=0.66

* supplies
vdd vdd 0 {vdd}
vddbuf vddbuf 0 {vdd}

* reference currents with their source resistance
irefdiv vddbuf rdiv 50u
rrefdiv vddbuf rdiv 1meg
irefbufi vddbuf rbufi 50u
rrefbufi vddbuf rbufi 1meg
irefbufq vddbuf rbufq 50u
rrefbufq vddbuf rbufq 1meg

* 50 ohm differential generator
* emf is the open-circuit peak differential voltage; the control section sets it for vin at the pins.
.include benches/control/generator.sp

* device under test
xdiv vdd 0 ckp ckn rdiv ip in qp qn pinqo_div

* next stage: the I and Q buffers with the mixer gates
xbufi vddbuf 0 ip in loip loin rbufi pinqo_buf
xbufq vddbuf 0 qp qn loqp loqn rbufq pinqo_buf
xloadip loip 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xloadin loin 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xloadqp loqp 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xloadqn loqn 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* defined start of both latches
.ic v(ip)={vdd-0.1} v(in)={vdd-0.4} v(qp)={vdd-0.1} v(qn)={vdd-0.4}
* the buffers' gates start with the coupling's share of the latch kick, so that the coupling capacitors hold
* no differential charge to decay through the judged window
.ic v(xbufi.gp)={0.712*vdd+0.13} v(xbufi.gn)={0.712*vdd-0.13} v(xbufq.gp)={0.712*vdd+0.13} v(xbufq.gn)={0.712*vdd-0.13}

.csparam fin={fin}
.csparam vin={vin}

.save v(ckp) v(ckn) v(ip) v(in) v(qp) v(qn) v(genstep) v(xdiv.ckpg) v(xdiv.ckng) v(xdiv.vck)
.save v(xdiv.xmaster.tm) v(xdiv.xmaster.tx) v(xdiv.xslave.tm) v(xdiv.xslave.tx) i(vdd)

.control
set num_threads=1

* set the generator for vin at the pins
ac lin 1 $&fin $&fin
let gain = mag(v(ckp)-v(ckn))
let gainpin = gain
let emfset = vin/gainpin
alterparam emf = $&emfset
reset

* settle 4 ns, judge the last 20 LO periods
let tend = 4e-9 + 40/fin
tran 2p $&tend 0 2p
let vi = v(ip)-v(in)
let vq = v(qp)-v(qn)

* correct division against the generator's phase, with its step
let divides = 0
let refcycles = fin*time + v(genstep)
let tlo = 2/fin
let drift = 0
.include benches/control/division.ctl
echo "divides = $&divides"

* quadrature: Q lags I by 90 degrees
let twopi = 2*pi
let lag = (phases[1] - phases[0])/twopi
let lag = 360*(lag - nint(lag))
echo "iq_lag_deg = $&lag"

* master swing at the end of hold and of sample
let vclock = v(xdiv.ckpg)-v(xdiv.ckng)
let ca = vclock[0,np-2]
let cb = vclock[1,np-1]
let va = abs(vi[0,np-2])
let vb = abs(vi[1,np-1])
let crossing = inwin*(ca lt 0)*(cb ge 0)
let vat = va + (vb-va)*ca/(ca - cb + 1 - crossing)
let hold_mv = 1000*mean(crossing*vat)/mean(crossing)
let crossing = inwin*(ca ge 0)*(cb lt 0)
let vat = va + (vb-va)*ca/(ca - cb - 1 + crossing)
let sample_mv = 1000*mean(crossing*vat)/mean(crossing)
echo "hold_mv = $&hold_mv"
echo "sample_mv = $&sample_mv"

* bias: clock common mode, least tail V_DS, input at the pins
let width = inwin*(tb - ta)
let vckv = v(xdiv.vck)
let vck_v = mean(width*(vckv[0,np-2] + vckv[1,np-1])/2)/mean(width)
let tails = v(xdiv.xmaster.tm)
let tailmin = vecmin(vwin*tails + 10*(1 - vwin))
let tails = v(xdiv.xmaster.tx)
let tailmin = min(tailmin, vecmin(vwin*tails + 10*(1 - vwin)))
let tails = v(xdiv.xslave.tm)
let tailmin = min(tailmin, vecmin(vwin*tails + 10*(1 - vwin)))
let tails = v(xdiv.xslave.tx)
let tailmin = min(tailmin, vecmin(vwin*tails + 10*(1 - vwin)))
let tail_vds_mv = 1000*tailmin
let vpins = v(ckp)-v(ckn)
let vin_mv = 500*(vecmax(vwin*vpins - 10*(1 - vwin)) - vecmin(vwin*vpins + 10*(1 - vwin)))
echo "vck_v = $&vck_v"
echo "tail_vds_mv = $&tail_vds_mv"
let vgates = v(xdiv.ckpg)-v(xdiv.ckng)
let vgate_mv = 500*(vecmax(vwin*vgates - 10*(1 - vwin)) - vecmin(vwin*vgates + 10*(1 - vwin)))
echo "vin_mv = $&vin_mv"
echo "vgate_mv = $&vgate_mv"

* core current: supply plus the 50 uA reference
let isupply = -i(vdd)
let icore_ma = 1000*(mean(width*(isupply[0,np-2] + isupply[1,np-1])/2)/mean(width) + 50e-6)
let iripple_ua = 1e6*(vecmax(vwin*isupply - (1 - vwin)) - vecmin(vwin*isupply + (1 - vwin)))
echo "icore_ma = $&icore_ma"
echo "iripple_ua = $&iripple_ua"

wrdata div_wave.txt vpins vi vq
.endc

.end
