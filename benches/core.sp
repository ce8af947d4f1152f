* core: the divider core alone from a 50 ohm source at 4.2 GHz, its current

.param fin=4.2e9 vin=0.2 emf=0.22
.csparam fin={fin}
.csparam vin={vin}

* supplies: the core, the buffers, and the core's reference
vdd vdd 0 {vdd}
vddbuf vddbuf 0 {vdd}
vddref vddref 0 {vdd}

* references at the bias block's 50 uA, each with a source resistance
irefdiv vddref rdiv 50u
rrefdiv vddref rdiv 1meg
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
* This configuration holds the core alone, so the deck takes the buffers' schematic; their own
* sign-off (signoff/pinqo_buf.toml) and the whole chain simulate them extracted.
.include cells/pinqo_buf.spice
xbufi vddbuf 0 ip in loip loin rbufi pinqo_buf
xbufq vddbuf 0 qp qn loqp loqn rbufq pinqo_buf
xloadip loip 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xloadin loin 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xloadqp loqp 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xloadqn loqn 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* wire estimates between the core and the buffers, as at the top level
Cw_ip ip 0 6f
Cw_in in 0 6f
Cw_qp qp 0 6f
Cw_qn qn 0 6f

* defined start of both latches
.ic v(ip)={vdd-0.1} v(in)={vdd-0.4} v(qp)={vdd-0.1} v(qn)={vdd-0.4}
* the buffers' gates start with the coupling's share of the latch kick, so that the coupling capacitors hold
* no differential charge to decay through the judged window
.ic v(xbufi.gp)={0.712*vdd+0.13} v(xbufi.gn)={0.712*vdd-0.13} v(xbufq.gp)={0.712*vdd+0.13} v(xbufq.gn)={0.712*vdd-0.13}

.save v(ckp) v(ckn) v(ip) v(in) v(qp) v(qn) v(genstep) i(vdd) i(vddref)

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
let vi = v(ip)-v(in)
let vq = v(qp)-v(qn)

* correct division against the generator's phase, with its step
let refcycles = fin*time + v(genstep)
let tlo = 2/fin
let drift = 0
.include benches/control/division.ctl
echo "core: divides $&divides"

* input at the pins
let vpins = v(ckp)-v(ckn)
let vin_mv = 500*(vecmax(vwin*vpins - 10*(1 - vwin)) - vecmin(vwin*vpins + 10*(1 - vwin)))
echo "core: pins $&vin_mv mV peak differential"

* core current: VDD of the core plus its reference, printed only when the core divides
let width = inwin*(tb - ta)
let icore = -i(vdd) - i(vddref)
let icore_ma = 1000*mean(width*(icore[0,np-2] + icore[1,np-1])/2)/mean(width)
if divides > 0.5
  echo "icore_ma = $&icore_ma"
else
  echo "core: the core does not divide, icore_ma is not printed"
end
.endc

.end
