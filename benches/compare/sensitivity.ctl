* sensitivity: least input for division, then the core current at 200 mV
*
* In: the deck's netlist with the 50 ohm generator (benches/control/generator.sp), its pins ckp and ckn, the
* buffers' outputs loip to loqn, the divider's supply vdddiv and the bias block as xbias; the parameters fin
* and vtop (the bracket's top at the pins, V) as .csparam. Out: vin_min_mv and vsrc_min_mv as in
* benches/sensitivity.sp, whose bisection this is; icore_ma, the divider's supply current plus its
* reference from the bias block, over the judged window at 200 mV at the pins, printed only when it divides.

* generator gain to the pins, for the top of the bracket and the current run
ac lin 1 $&fin $&fin
let gain = mag(v(ckp)-v(ckn))
let emftop = vtop/gain
let emfpin = 0.2/gain
set emfhigh = "$&emftop"
set emfcurrent = "$&emfpin"
set emflow = 0
set vpinhigh = -1
set topdivides = -1
set zerodivides = -1

* cases: 0 is the top of the bracket, 1 is zero input, 2 to 8 bisect, 9 is the current run
let step = 0
set step = 0
while $step < 10
  if $step = 0
    set emfcase = $emfhigh
  end
  if $step = 1
    set emfcase = 0
  end
  if $step > 1
    let emfmid = ($emflow + $emfhigh)/2
    set emfcase = "$&emfmid"
  end
  if $step = 9
    set emfcase = $emfcurrent
  end
  alterparam emf = $emfcase
  reset

  * run the case from a defined start, judge the last 20 LO periods
  let tend = 4e-9 + 40/fin
  tran 2p $&tend 0 2p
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
  if $step > 1 and $step < 9
    if divides > 0.5
      set emfhigh = $emfcase
      set vpinhigh = "$&vpin"
    else
      set emflow = $emfcase
    end
  end

  * core current: the divider's supply plus its reference
  if $step = 9
    let width = inwin*(tb - ta)
    let icore = -i(vdddiv) + abs(@m.xbias.xpc2.msky130_fd_pr__pfet_01v8_lvt[id])
    let icore_ma = 1000*mean(width*(icore[0,np-2] + icore[1,np-1])/2)/mean(width)
    if divides > 0.5
      echo "icore_ma = $&icore_ma"
    else
      echo "sensitivity: no division at 200 mV, icore_ma is not printed"
    end
  end

  * stop after the bracket check when it fails
  if $step = 1
    if $topdivides < 0.5 or $zerodivides > 0.5
      echo "sensitivity: bracket check failed (top divides $topdivides, zero input divides $zerodivides); run failed, no vin_min_mv"
      set step = 11
    end
  end
  let step = $step + 1
  set step = "$&step"
end

* least input that divides
if $topdivides > 0.5 and $zerodivides < 0.5
  let vin_min_mv = $vpinhigh
  let vsrc_min_mv = 1000*$emfhigh
  echo "vin_min_mv = $&vin_min_mv"
  echo "vsrc_min_mv = $&vsrc_min_mv"
end
