* bandswitch: tank settling after a switch from band 1 to band 2 at mid-range VTUNE

* The whole chain as in chain.sp, the divider core extracted. The tank settles in band 1 at VTUNE 0.9 V
* (the middle of the 0.2 to 1.6 V range); at tswitch B0 falls and B1 rises, each through the bench's 1 kohm
* with a 100 ps edge. The tank frequency is read in 1 ns windows stepped by 0.25 ns, against the final one
* over the last 10 ns of the run.

.param band0=1 band1=0 band0to=0 band1to=1 tswitch=1 vtune=0.9 cm0=1.1

.include cells/pinqo.spice

* supplies, split as at the top level, and the reference's own supply
vddvco vddvco 0 {vdd}
vdddiv vdddiv 0 {vdd}
vddbuf vddbuf 0 {vdd}
vddref vddref 0 {vdd}

* 100 uA reference with its source resistance
iref vddref ibias 100u
rrefsource vddref ibias 1meg

* tuning voltage through 1 kohm
vtune vtsource 0 {vtune}
rtune vtsource vtune 1k

* band bits through 1 kohm, switched with 100 ps edges
vb1 b1source 0 pulse({band1*vdd} {band1to*vdd} {tswitch} 100p 100p 1 2)
rb1 b1source b1 1k
vb0 b0source 0 pulse({band0*vdd} {band0to*vdd} {tswitch} 100p 100p 1 2)
rb0 b0source b0 1k

* device under test
xtop vddvco vdddiv vddbuf 0 ibias vtune b1 b0 loip loin loqp loqn pinqo

* mixer switch gates, 100 fF per side
xloadip loip 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xloadin loin 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xloadqp loqp 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xloadqn loqn 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* start-up kick on the tank, defined start of both latches
.ic v(xtop.tp)={cm0+0.025} v(xtop.tn)={cm0-0.025}
.ic v(xtop.ip)={vdd-0.1} v(xtop.in)={vdd-0.4} v(xtop.qp)={vdd-0.1} v(xtop.qn)={vdd-0.4}
* the buffers' gates start with the coupling's share of the latch kick, so that the coupling capacitors hold
* no differential charge to decay through the judged window
.ic v(xtop.xbufi.gp)={0.712*vdd+0.13} v(xtop.xbufi.gn)={0.712*vdd-0.13} v(xtop.xbufq.gp)={0.712*vdd+0.13} v(xtop.xbufq.gn)={0.712*vdd-0.13}

.save v(xtop.tp) v(xtop.tn) v(loip) v(loin) v(loqp) v(loqn) v(b0) v(b1)

.control
set num_threads=1

* tank common mode in band 1 with no switch (benches/control/tank_restart.ctl)
* Vectors made during an analysis go with its plot; what the deck keeps is made here first.
let cmstart = 1.1
set tankp = xtop.tp
set tankn = xtop.tn
let attempt = 0
let cmnow = 1.1
let b1 = 0
let b0 = 1
let vt = 0.9
let cmguess = 1.1
let tstop = 12n
let tcm = 8n
let tmax = 2e-12
.include benches/control/tank_restart.ctl
let cmstart = cmnow
echo "bandswitch: band 1 at VTUNE 0.9 V, tank CM $&cmstart V"
destroy all

* the switch 30 ns after the kick, then 100 ns
let tswitchrun = 30n
let tlength = 100n
alterparam band0 = 1
alterparam band1 = 0
alterparam cm0 = $&cmstart
alterparam tswitch = $&tswitchrun
reset
tran 2p 130n 0 2p

let vd = v(xtop.tp) - v(xtop.tn)
let vi = v(loip) - v(loin)
let vq = v(loqp) - v(loqn)
let np = length(time)
let tend = vecmax(time)
let ta = time[0,np-2]
let tb = time[1,np-1]

* tank rising crossings
let sa = vd[0,np-2]
let sb = vd[1,np-1]
let rise = (sa lt 0) and (sb ge 0)
let tcross = ta - sa*(tb-ta)/(rise*(sb-sa) + 1 - rise)

* frequency over a window from the crossings inside it, -1 with fewer than 3
let wstart = tend - 10n
let wstop = tend
let inw = rise*(tcross ge wstart)*(tcross lt wstop)
let count = mean(inw)*length(inw)
let ffinal = -1
if count >= 3
  let ffinal = (count - 1)/(vecmax(inw*tcross) - vecmin(inw*tcross + (1 - inw)*tend))
end
let inw = rise*(tcross ge tend - 20n)*(tcross lt tend - 10n)
let count = mean(inw)*length(inw)
let fbefore = -1
if count >= 3
  let fbefore = (count - 1)/(vecmax(inw*tcross) - vecmin(inw*tcross + (1 - inw)*tend))
end
let inw = rise*(tcross ge tswitchrun - 5n)*(tcross lt tswitchrun)
let count = mean(inw)*length(inw)
let fband1 = -1
if count >= 3
  let fband1 = (count - 1)/(vecmax(inw*tcross) - vecmin(inw*tcross + (1 - inw)*tend))
end

* windows of 1 ns stepped by 0.25 ns, before the switch for the reading's scatter, then after it
let settle1 = -1
let settle01 = -1
let excursion = 0
let fpeak = ffinal
let scatter = -1
let windows = 0
let dead = 0
if ffinal > 0 and fband1 > 0
  let settle1 = 0
  let settle01 = 0
  let fmin = fband1
  let fmax = fband1
  let wstart = tswitchrun - 5n
  while wstart + 1n le tswitchrun
    let inw = rise*(tcross ge wstart)*(tcross lt wstart + 1n)
    let count = mean(inw)*length(inw)
    let fw = (count - 1)/(vecmax(inw*tcross) - vecmin(inw*tcross + (1 - inw)*tend))
    let fmin = min(fmin, fw)
    let fmax = max(fmax, fw)
    let wstart = wstart + 0.25n
  end
  let scatter = 100*(fmax - fmin)/fband1
  let wstart = tswitchrun
  while wstart + 1n le tend
    let inw = rise*(tcross ge wstart)*(tcross lt wstart + 1n)
    let count = mean(inw)*length(inw)
    if count >= 3
      let fw = (count - 1)/(vecmax(inw*tcross) - vecmin(inw*tcross + (1 - inw)*tend))
      let deviation = 100*(fw/ffinal - 1)
      if abs(deviation) gt abs(excursion)
        let excursion = deviation
        let fpeak = fw
      end
      if abs(deviation) ge 1
        let settle1 = wstart + 1n - tswitchrun
      end
      if abs(deviation) ge 0.1
        let settle01 = wstart + 1n - tswitchrun
      end
    else
      let dead = 1
      let settle1 = wstart + 1n - tswitchrun
      let settle01 = wstart + 1n - tswitchrun
    end
    let windows = windows + 1
    let wstart = wstart + 0.25n
  end
else
  echo "bandswitch: the tank does not oscillate before the switch or at the end"
end
if dead = 1
  echo "bandswitch: a window after the switch holds fewer than 3 tank crossings"
end

* division through the switch, from 5 ns before it to the end
* Each output's rising crossings are judged against the tank's phase (benches/control/tank_phase.ctl)
* modulo two tank cycles: a divider that slips or stops moves a crossing by a whole tank cycle. Q lags I
* when Q is below zero at every rising crossing of I.
.include benches/control/tank_phase.ctl
let span = ta ge tswitchrun - 5n
let kept = 1
let index = 0
let spreads2 = vector(2)
let counts = vector(2)
foreach signal vi vq
  let sig = $signal
  let sa = sig[0,np-2]
  let sb = sig[1,np-1]
  let rise = span*(sa lt 0)*(sb ge 0)
  let count = mean(rise)*length(rise)
  let fraction = -sa/(rise*(sb-sa) + 1 - rise)
  let cycles = refcycles[0,np-2] + fraction*(refcycles[1,np-1] - refcycles[0,np-2])
  let center = ph(mean(rise*cos(pi*cycles)) + j(mean(rise*sin(pi*cycles))))/pi
  let offset = (cycles - center)/2
  let offset = 2*(offset - nint(offset))
  let spread = vecmax(rise*offset) - vecmin(rise*offset)
  let spreads2[index] = spread
  let counts[index] = count
  if index = 0
    let qa = vq[0,np-2]
    let qb = vq[1,np-1]
    let qat = qa + fraction*(qb - qa)
    let qworst = vecmax(rise*qat - (1 - rise)*10)
  end
  let index = index + 1
end
* one output crossing for every two tank cycles over the span
let cyclesfrom = vecmin(span*refcycles[0,np-2] + (1 - span)*vecmax(refcycles))
let halves = (vecmax(refcycles) - cyclesfrom)/2
let kept = (vecmax(spreads2) lt 0.5) and (qworst lt 0)
let kept = kept and (abs(counts[0] - halves) le 1) and (abs(counts[1] - halves) le 1)
echo "bandswitch: I and Q rising crossings $&counts for $&halves tank cycle pairs, spread $&spreads2 tank cycles modulo 2, Q at I's rising crossings at most $&qworst V"

let f_band1_ghz = fband1/1e9
let f_final_ghz = ffinal/1e9
let final_drift_pct = 100*(ffinal/fbefore - 1)
let settle_1pct_ns = settle1*1e9
let settle_0p1pct_ns = settle01*1e9
echo "bandswitch: $&windows windows after the switch; scatter of the 1 ns reading before it $&scatter %"
echo "f_band1_ghz = $&f_band1_ghz"
echo "f_final_ghz = $&f_final_ghz"
echo "final_drift_pct = $&final_drift_pct"
echo "window_scatter_pct = $&scatter"
echo "settle_1pct_ns = $&settle_1pct_ns"
echo "settle_0p1pct_ns = $&settle_0p1pct_ns"
let f_peak_ghz = fpeak/1e9
echo "peak_excursion_pct = $&excursion"
echo "f_peak_ghz = $&f_peak_ghz"
echo "kept_dividing = $&kept"
.endc

.end
