* sensitivity: least input for correct division from a 50 ohm source

* The divider must also divide the largest input that the VCO gives it, since division need not be
* monotonic in amplitude (review E7: a core that divided at 0.2 V failed at 0.3-0.9 V). vlarge is the
* largest tank swing over the four corners, 1.370 V peak differential (tuning bench, ss_cold, band 0,
* VTUNE 0.2 V, extracted core, signoff sim signoff/pinqo.toml tuning at tt, ss_cold, ss_hot and ff_cold,
* 2026-12-25), rounded up to 1.4 V; the review asks for at least 1.2 V.
.param fin=4.2e9 vtop=0.4 vlarge=1.4 emf=0.44
.csparam fin={fin}
.csparam vtop={vtop}
.csparam vlarge={vlarge}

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
* emf is the open-circuit peak differential voltage, set by the bisection below.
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

.save v(ckp) v(ckn) v(loip) v(loin) v(loqp) v(loqn) v(genstep)

.control
set num_threads=1

* generator gain to the pins, for the top of the bracket and the large input
* The large case aims 1 % above vlarge, since the pins' load at full swing differs a little from the small
* signal's (0.1 % short at 3.4 GHz, tt); it must reach vlarge at the pins.
ac lin 1 $&fin $&fin
let gain = mag(v(ckp)-v(ckn))
let emftop = vtop/gain
let emfbig = 1.01*vlarge/gain
set emfhigh = "$&emftop"
set emflarge = "$&emfbig"
set emflow = 0
set vpinhigh = -1
set vpinlarge = -1
set topdivides = -1
set zerodivides = -1
set largedivides = -1
set largeok = 0
let vlargemv = 1000*vlarge
set vlargemv = "$&vlargemv"

* cases: 0 is the top of the bracket, 1 is zero input, 2 the large input, 3 to 9 bisect
let step = 0
set step = 0
while $step < 10
  if $step = 0
    set emfcase = $emfhigh
  end
  if $step = 1
    set emfcase = 0
  end
  if $step = 2
    set emfcase = $emflarge
  end
  if $step > 2
    let emfmid = ($emflow + $emfhigh)/2
    set emfcase = "$&emfmid"
  end
  alterparam emf = $emfcase
  reset

  * run the case from a defined start, judge the last 20 LO periods
  * 4 ps steps at most: against 2 ps the least input read the same at ss_hot 4.6 GHz (153.44 mV) and ff_cold
  * 3.4 GHz (70.66 mV), one bisection step apart at tt 3.4 GHz (58.73 against 55.40 mV), in half the time
  * (signoff sim signoff/pinqo.toml sensitivity at those points, extracted core and buffers).
  let tend = 4e-9 + 40/fin
  tran 2p $&tend 0 4p
  let vi = v(loip)-v(loin)
  let vq = v(loqp)-v(loqn)

  * correct division against the generator's phase, with its step
  let divides = 0
  let refcycles = fin*time + v(genstep)
  let tlo = 2/fin
  let drift = 0
  .include benches/control/division.ctl

  * input at the pins
  let vpin = -1
  let vpins = v(ckp)-v(ckn)
  let vpin = 500*(vecmax(vwin*vpins - 10*(1 - vwin)) - vecmin(vwin*vpins + 10*(1 - vwin)))
  let emfmv = 1000*$emfcase
  echo "sensitivity: step $step, generator $&emfmv mV, pins $&vpin mV, divides $&divides"

  * keep the bracket: the high end always divides
  if $step = 0
    set topdivides = "$&divides"
    set vpinhigh = "$&vpin"
  end
  if $step = 1
    set zerodivides = "$&divides"
  end
  if $step = 2
    set largedivides = "$&divides"
    set vpinlarge = "$&vpin"
  end
  if $step > 2
    if divides > 0.5
      set emfhigh = $emfcase
      set vpinhigh = "$&vpin"
    else
      set emflow = $emfcase
    end
  end

  * stop after the bracket check when it fails
  if $step = 1
    if $topdivides < 0.5 or $zerodivides > 0.5
      echo "sensitivity: bracket check failed (top divides $topdivides, zero input divides $zerodivides); run failed, no vin_min_mv"
      set step = 11
    end
  end

  * stop when the large input does not divide, or reaches the pins short of vlarge
  if $step = 2
    if $largedivides > 0.5 and $vpinlarge ge $vlargemv
      set largeok = 1
    end
    echo "large_input_divides = $largeok"
    echo "vin_large_mv = $vpinlarge"
    if $largeok < 0.5
      echo "sensitivity: the large input ($vpinlarge mV at the pins, $vlargemv mV asked, divides $largedivides) fails; run failed, no vin_min_mv"
      set step = 11
    end
  end
  let step = $step + 1
  set step = "$&step"
end

* least input that divides
if $topdivides > 0.5 and $zerodivides < 0.5 and $largeok > 0.5
  let vin_min_mv = $vpinhigh
  let vsrc_min_mv = 1000*$emfhigh
  echo "vin_min_mv = $&vin_min_mv"
  echo "vsrc_min_mv = $&vsrc_min_mv"
end
.endc

.end
