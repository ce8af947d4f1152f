* freerun: free-running frequency of the divider and the lock test at zero input

.param fin=4.2e9 emf=0
.csparam fin={fin}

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

* 50 ohm differential generator at zero amplitude
* Only its 50 ohm and its phase, against which the division test judges, remain.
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

.save v(loip) v(loin) v(loqp) v(loqn) v(genstep)

.control
set num_threads=1
* made before the first analysis, so that no plot takes them away
let free_ghz = 0
let fcase = fin
let oscillates = 0

* case 1: free-running output frequency, rising crossings of I from 4 to 12 ns
* It oscillates when I crosses 10 or more times with 100 mV or more. Else free_ghz stays 0.
tran 2p 12n 0 2p
let vi = v(loip)-v(loin)
let vd = vi
let tfrom = 4n
let nmin = 10
.include benches/control/frequency.ctl
let vwin = time ge 4n
let swing = (vecmax(vwin*vi - 10*(1 - vwin)) - vecmin(vwin*vi + 10*(1 - vwin)))/2
echo "freerun: I crosses $&count times from 4 to 12 ns, swing $&swing V"
if fwin > 0 and swing >= 0.1
  let oscillates = 1
  let free_ghz = 2*fwin/1e9
  let fcase = free_ghz*1e9
else
  echo "freerun: the divider does not oscillate at zero input; case 2 runs at the deck's fin"
end
echo "free_ghz = $&free_ghz"
destroy all

* case 2: zero input at twice the free-running frequency, with the generator's phase step
alterparam fin = $&fcase
reset
let tend = 4e-9 + 40/fcase
tran 2p $&tend 0 2p
let vi = v(loip)-v(loin)
let vq = v(loqp)-v(loqn)
let refcycles = fcase*time + v(genstep)
let tlo = 2/fcase
let drift = 0
.include benches/control/division.ctl

* reads 1 unless both signals were judged and the test found no division
let zero_input_divides = 1
let zero_input_divides = divides or (vecmin(verdicts) lt 0)
let fghz = fcase/1e9
echo "freerun: zero input at $&fghz GHz, divides $&divides"
echo "zero_input_divides = $&zero_input_divides"
.endc

.end
