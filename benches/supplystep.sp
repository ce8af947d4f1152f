* supplystep: f_LO after all three supplies step 90 mV low on the running chain

* The whole chain as in chain.sp, the divider core extracted, in band 1 at VTUNE 1.12 V as in pushing.sp
* (f_LO 2.00 GHz at tt; the other corners land where this VTUNE puts them). The supplies are ideal sources,
* as in every other bench of the chain; the reference's own supply and the band bits stay at vdd.
* Two 24 ns kicked runs as in pushing.sp give the static figure: every supply at vdd, then all three 90 mV
* low, each from the tank common mode it shows (benches/control/tank_restart.ctl). The step run starts from
* the first one's common mode; at tstep all three supplies fall by 90 mV with a 1 ns edge, and the run goes
* on tafter beyond the step. f_LO is read from I's rising zero crossings over 5 ns windows: the last 5 ns
* before the step, and windows centred 30 ns and tafter - 5 ns after it. Division and Q's lag are judged by
* benches/control/division.ctl against the tank's phase over 20 LO periods before the step, across the edge
* (the first 20 after it, without the drift test: the divider's delay moves with VDD_DIV), around the 30 ns
* reading and at the end; and over the whole record from 5 ns before the step, every output crossing two
* tank cycles after the last and Q below zero at each rising crossing of I.
* Every run takes 4 ps steps at most: only frequencies are read (benches/control/tank_restart.ctl).

.param band0=1 band1=0 vtune=1.12 cm0=1.1 dlow=0 dstep=0.09 tstep=1 tedge=1n tafter=305n
.csparam tafter={tafter}

.include cells/pinqo.spice

* supplies, split as at the top level, each dlow below vdd and stepped by dstep at tstep, and the
* reference's own supply
vddvco vddvco 0 pwl(0 {vdd-dlow} {tstep} {vdd-dlow} {tstep+tedge} {vdd-dlow-dstep})
vdddiv vdddiv 0 pwl(0 {vdd-dlow} {tstep} {vdd-dlow} {tstep+tedge} {vdd-dlow-dstep})
vddbuf vddbuf 0 pwl(0 {vdd-dlow} {tstep} {vdd-dlow} {tstep+tedge} {vdd-dlow-dstep})
vddref vddref 0 {vdd}

* 100 uA reference with its source resistance
iref vddref ibias 100u
rrefsource vddref ibias 1meg

* tuning voltage and band bits through 1 kohm
vtune vtsource 0 {vtune}
rtune vtsource vtune 1k
vb1 b1source 0 {band1*vdd}
rb1 b1source b1 1k
vb0 b0source 0 {band0*vdd}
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

.save v(xtop.tp) v(xtop.tn) v(loip) v(loin) v(loqp) v(loqn)
.save v(xtop.xvco.gp) v(xtop.xvco.gn) v(xtop.xvco.vgate)

.control
set num_threads=1

* Vectors made during an analysis go with its plot; what the deck keeps is made here first.
set tankp = xtop.tp
set tankn = xtop.tn
let attempt = 0
let cmnow = 1.1
let cmguess = 1.1
let b1 = 0
let b0 = 1
let vt = 1.12
let tstop = 24n
let tcm = 16n
let tmax = 4e-12
let step = 0.09
let tsteprun = 30n
let tlength = tafter
let fstatic = vector(2)
let fstatic = 0*fstatic - 1
let cmstatic = vector(2)
let gatestatic = vector(2)
let gatestatic = 0*gatestatic - 1
let cmnominal = 1.1
let windowfs = vector(4)
let windowfs = 0*windowfs - 1
let windowgates = vector(4)
let windowcms = vector(4)
let wcentres = vector(4)
let wverdicts = vector(4)
let wverdicts = 0*wverdicts
let wlags = vector(4)
let wlags = 0*wlags
let wends = vector(4)
let wdrift = vector(4)
let spanok = 0
let fvcostep = -1
let reffs = vector(4)
let reffs = 0*reffs - 1
let tstopstep = tsteprun + tlength
let nw = floor((tstopstep - 5n)/2.5n) + 1
let reftrace = vector(nw)
let reftrace = 0*reftrace - 1
let wcentres[0] = tsteprun - 2.5n
let wcentres[1] = tsteprun + 30n
let wcentres[2] = tsteprun + tlength - 5n
let wcentres[3] = tsteprun - 12.5n

* 1. static: every supply at vdd, then all three 90 mV low, 24 ns from the tank's own common mode
let k = 0
while k < 2
  let dl = k*step
  alterparam dlow = $&dl
  alterparam tstep = 1
  let cmguess = cmnow
  .include benches/control/tank_restart.ctl
  let vi = v(loip) - v(loin)
  let vgcm = (v(xtop.xvco.gp) + v(xtop.xvco.gn))/2
  let tend = vecmax(time)
  let vd = vi
  let tfrom = tend - 10n
  let nmin = 10
  .include benches/control/frequency.ctl
  let fstatic[k] = fwin
  let width = (time[0,np-2] ge tcm)*(time[1,np-1] - time[0,np-2])
  let gatestatic[k] = mean(width*(vgcm[0,np-2] + vgcm[1,np-1])/2)/mean(width)
  let cmstatic[k] = cmnow
  let fs = fstatic[k]/1e9
  let gs = gatestatic[k]
  echo "supplystep: static, supplies $&dl V low: f_LO $&fs GHz, tank CM $&cmnow V, varactor gate CM $&gs V"
  if k = 0
    let cmnominal = cmnow
  end
  destroy all
  let k = k + 1
end

* 2. the same run with no step, from the nominal common mode: the start's own drift at each window
alterparam dlow = 0
alterparam dstep = 0
alterparam tstep = $&tsteprun
alterparam cm0 = $&cmnominal
reset
tran 4p $&tstopstep 0 4p
let vi = v(loip) - v(loin)
let np = length(time)
let tend = vecmax(time)
let ta = time[0,np-2]
let tb = time[1,np-1]
let sa = vi[0,np-2]
let sb = vi[1,np-1]
let rise = (sa lt 0) and (sb ge 0)
let tcross = ta - sa*(tb-ta)/(rise*(sb-sa) + 1 - rise)
let w = 0
while w < 4
  let wc = wcentres[w]
  let inw = rise*(tcross ge wc - 2.5n)*(tcross lt wc + 2.5n)
  let count = mean(inw)*length(inw)
  if count >= 5
    let reffs[w] = (count - 1)/(vecmax(inw*tcross) - vecmin(inw*tcross + (1 - inw)*tend))
  end
  let w = w + 1
end
let w = 0
while w < nw
  let ws = w*2.5n
  let inw = rise*(tcross ge ws)*(tcross lt ws + 5n)
  let count = mean(inw)*length(inw)
  if count >= 5
    let reftrace[w] = (count - 1)/(vecmax(inw*tcross) - vecmin(inw*tcross + (1 - inw)*tend))
  end
  let w = w + 1
end
destroy all

* 3. the step run from the nominal common mode
alterparam dstep = $&step
reset
tran 4p $&tstopstep 0 4p

let vd = v(xtop.tp) - v(xtop.tn)
let vi = v(loip) - v(loin)
let vq = v(loqp) - v(loqn)
let vc = (v(xtop.tp) + v(xtop.tn))/2
let vgcm = (v(xtop.xvco.gp) + v(xtop.xvco.gn))/2
let np = length(time)
let tend = vecmax(time)
let ta = time[0,np-2]
let tb = time[1,np-1]

* f_LO from I's rising crossings in 5 ns windows: before the step, 30 ns after, tafter - 5 ns after, and
* 15 ns before as a check that the start had settled
let sa = vi[0,np-2]
let sb = vi[1,np-1]
let rise = (sa lt 0) and (sb ge 0)
let tcross = ta - sa*(tb-ta)/(rise*(sb-sa) + 1 - rise)
let w = 0
while w < 4
  let wc = wcentres[w]
  let inw = rise*(tcross ge wc - 2.5n)*(tcross lt wc + 2.5n)
  let count = mean(inw)*length(inw)
  if count >= 5
    let windowfs[w] = (count - 1)/(vecmax(inw*tcross) - vecmin(inw*tcross + (1 - inw)*tend))
  end
  let inw = (ta ge wc - 2.5n)*(ta lt wc + 2.5n)*(tb - ta)
  let windowgates[w] = mean(inw*(vgcm[0,np-2] + vgcm[1,np-1])/2)/mean(inw)
  let windowcms[w] = mean(inw*(vc[0,np-2] + vc[1,np-1])/2)/mean(inw)
  let w = w + 1
end

* the tank's phase over the whole record, and its frequency before the step for the LO period
.include benches/control/tank_phase.ctl
let sa = vd[0,np-2]
let sb = vd[1,np-1]
let rise = (ta ge tsteprun - 10n) and (ta lt tsteprun) and (sa lt 0) and (sb ge 0)
let count = mean(rise)*length(rise)
let tcross = ta - sa*(tb-ta)/(rise*(sb-sa) + 1 - rise)
if count >= 10
  let fvcostep = (count - 1)/(vecmax(rise*tcross) - vecmin(rise*tcross + 1 - rise))
end

* division over the whole record from 5 ns before the step: one output crossing for every two tank cycles,
* each at one phase of the tank modulo two cycles, Q below zero at every rising crossing of I
let span = ta ge tsteprun - 5n
let index = 0
let spreads2 = vector(2)
let counts = vector(2)
let qworst = 10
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
  let spreads2[index] = vecmax(rise*offset) - vecmin(rise*offset)
  let counts[index] = count
  if index = 0
    let qa = vq[0,np-2]
    let qb = vq[1,np-1]
    let qat = qa + fraction*(qb - qa)
    let qworst = vecmax(rise*qat - (1 - rise)*10)
  end
  let index = index + 1
end
let cyclesfrom = vecmin(span*refcycles[0,np-2] + (1 - span)*vecmax(refcycles))
let halves = (vecmax(refcycles) - cyclesfrom)/2
let spanok = (vecmax(spreads2) lt 0.5) and (qworst lt 0) and (fvcostep gt 0)
let spanok = spanok and (abs(counts[0] - halves) le 1) and (abs(counts[1] - halves) le 1)
echo "supplystep: I and Q rising crossings $&counts for $&halves tank cycle pairs, spread $&spreads2 tank cycles modulo 2, Q at I's rising crossings at most $&qworst V"

* division.ctl over 20 LO periods ending before the step, 20 after it, around the 30 ns reading and at the end
let tlo = 2/4e9
if fvcostep > 0
  let tlo = 2/fvcostep
end
let wends[0] = tsteprun
let wends[1] = tsteprun + 20*tlo
let wends[2] = tsteprun + 30n + 10*tlo
let wends[3] = tend
let wdrift = 0*wdrift + 1
let wdrift[1] = 0
let vil = vi
let vql = vq
let refl = refcycles
let timel = time
let idx = vector(np)
set src = $curplot
let w = 0
while w < 4
  let we = wends[w]
  let first = vecmax((timel lt we - 22*tlo)*idx)
  let last = vecmax((timel le we)*idx)
  let dr = wdrift[w]
  set firstv = "$&first"
  set lastv = "$&last"
  set driftv = "$&dr"
  set tlov = "$&tlo"
  setplot new
  set dst = $curplot
  let time = {$src}.timel[$firstv,$lastv]
  let vi = {$src}.vil[$firstv,$lastv]
  let vq = {$src}.vql[$firstv,$lastv]
  let refcycles = {$src}.refl[$firstv,$lastv]
  let tlo = $tlov
  let drift = $driftv
  .include benches/control/division.ctl
  let lag = phases[1] - phases[0]
  let lag = lag - 2*pi*nint(lag/(2*pi))
  let lagdeg = lag*180/pi
  set divv = "$&divides"
  set lagv = "$&lagdeg"
  setplot $src
  destroy $dst
  let wverdicts[w] = $divv
  let wlags[w] = $lagv
  let w = w + 1
end

* figures
let f_lo_before_ghz = windowfs[0]/1e9
let f_lo_start_drift_mhz = (windowfs[0] - windowfs[3])/1e6
let shift_30ns_mhz = (windowfs[1] - windowfs[0])/1e6
let shift_late_mhz = (windowfs[2] - windowfs[0])/1e6
let late_after_ns = (wcentres[2] - tsteprun)*1e9
let shift_30ns_ref_mhz = (windowfs[1] - reffs[1])/1e6
let shift_late_ref_mhz = (windowfs[2] - reffs[2])/1e6
let ref_drift_late_mhz = (reffs[2] - reffs[0])/1e6
let static_shift_mhz = (fstatic[1] - fstatic[0])/1e6
let static_push_mhz_per_v = static_shift_mhz/(-step)
let ratio_30ns = shift_30ns_mhz/static_shift_mhz
let ratio_late = shift_late_mhz/static_shift_mhz
let ratio_30ns_ref = shift_30ns_ref_mhz/static_shift_mhz
let ratio_late_ref = shift_late_ref_mhz/static_shift_mhz
let gate_before_v = windowgates[0]
let gate_30ns_mv = 1000*(windowgates[1] - windowgates[0])
let gate_late_mv = 1000*(windowgates[2] - windowgates[0])
let gate_static_mv = 1000*(gatestatic[1] - gatestatic[0])
let cm_30ns_mv = 1000*(windowcms[1] - windowcms[0])
let cm_late_mv = 1000*(windowcms[2] - windowcms[0])
let cm_static_mv = 1000*(cmstatic[1] - cmstatic[0])
let lag_min_deg = vecmin(wlags)
let lag_max_deg = vecmax(wlags)
let windows_divide = vecmin(wverdicts) gt 0.5
let kept_dividing = windows_divide and spanok
let kept_lagging = (lag_min_deg gt 45) and (lag_max_deg lt 135) and (qworst lt 0)
if fstatic[0] < 0 or fstatic[1] < 0 or vecmin(windowfs) < 0 or vecmin(reffs) < 0
  echo "supplystep: a window holds fewer crossings of I than it needs, its figures read as failing"
  let kept_dividing = 0
end
echo "supplystep: windows before, across the edge, at 30 ns and at the end divide $&wverdicts, Q lags I by $&wlags deg"
echo "supplystep: tank CM moved $&cm_30ns_mv mV at 30 ns and $&cm_late_mv mV late, $&cm_static_mv mV static"
echo "supplystep: varactor gate CM $&gate_before_v V before the step, moved $&gate_30ns_mv mV at 30 ns and $&gate_late_mv mV late, $&gate_static_mv mV static"
echo "f_lo_before_ghz = $&f_lo_before_ghz"
echo "f_lo_start_drift_mhz = $&f_lo_start_drift_mhz"
echo "static_shift_mhz = $&static_shift_mhz"
echo "static_push_mhz_per_v = $&static_push_mhz_per_v"
echo "shift_30ns_mhz = $&shift_30ns_mhz"
echo "late_after_ns = $&late_after_ns"
echo "shift_late_mhz = $&shift_late_mhz"
echo "ratio_30ns = $&ratio_30ns"
echo "ratio_late = $&ratio_late"
echo "ref_drift_late_mhz = $&ref_drift_late_mhz"
echo "shift_30ns_ref_mhz = $&shift_30ns_ref_mhz"
echo "shift_late_ref_mhz = $&shift_late_ref_mhz"
echo "ratio_30ns_ref = $&ratio_30ns_ref"
echo "ratio_late_ref = $&ratio_late_ref"
echo "lag_min_deg = $&lag_min_deg"
echo "lag_max_deg = $&lag_max_deg"
echo "kept_dividing = $&kept_dividing"
echo "kept_lagging = $&kept_lagging"

* f_LO in 5 ns windows stepped by 2.5 ns over both runs, for the datasheet's plot
let sa = vi[0,np-2]
let sb = vi[1,np-1]
let rise = (sa lt 0) and (sb ge 0)
let tcross = ta - sa*(tb-ta)/(rise*(sb-sa) + 1 - rise)
let tw = vector(nw)
let fw = vector(nw)
let fw = 0*fw - 1
let w = 0
while w < nw
  let ws = w*2.5n
  let tw[w] = ws + 2.5n - tsteprun
  let inw = rise*(tcross ge ws)*(tcross lt ws + 5n)
  let count = mean(inw)*length(inw)
  if count >= 5
    let fw[w] = (count - 1)/(vecmax(inw*tcross) - vecmin(inw*tcross + (1 - inw)*tend))
  end
  let w = w + 1
end
let tw = tw*1e9
let fw = fw/1e9
let fr = reftrace/1e9
set src = $curplot
setplot new
let t_after_step_ns = {$src}.tw
let f_lo_ghz = {$src}.fw
let f_lo_nostep_ghz = {$src}.fr
setscale t_after_step_ns
set wr_singlescale
set wr_vecnames
wrdata flo.txt f_lo_ghz f_lo_nostep_ghz
.endc

.end
