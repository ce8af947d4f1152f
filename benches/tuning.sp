* tuning: band edges, band overlap and varactor tuning of the whole top level

* The lo_low, lo_high and band_overlap rows are specified with the divider core extracted: the sign-off
* gives this deck the pinqo_div netlist extracted in the same run (signoff/pinqo.toml).

.param band0=0 band1=0 vtune=0.2 cm0=1.1

.include cells/pinqo.spice

* supplies, split as at the top level
vddvco vddvco 0 {vdd}
vdddiv vdddiv 0 {vdd}
vddbuf vddbuf 0 {vdd}

* 100 uA reference with its source resistance
iref vddvco ibias 100u
rrefsource vddvco ibias 1meg

* tuning voltage and band bits
vtune vtsource 0 {vtune}
rtune vtsource vtune 1k
vb1 b1source 0 {band1*vdd}
rb1 b1source b1 1k
vb0 b0source 0 {band0*vdd}
rb0 b0source b0 1k

* device under test
xtop vddvco vdddiv vddbuf 0 ibias vtune b1 b0 loip loin loqp loqn pinqo

* mixer switch gates
xloadip loip 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xloadin loin 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xloadqp loqp 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xloadqn loqn 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* start-up kick on the tank at cm0, defined start of both latches
.ic v(xtop.tp)={cm0+0.025} v(xtop.tn)={cm0-0.025}
.ic v(xtop.ip)={vdd-0.1} v(xtop.in)={vdd-0.4} v(xtop.qp)={vdd-0.1} v(xtop.qn)={vdd-0.4}
* the buffers' gates start with the coupling's share of the latch kick, so that the coupling capacitors hold
* no differential charge to decay through the judged window
.ic v(xtop.xbufi.gp)={0.712*vdd+0.13} v(xtop.xbufi.gn)={0.712*vdd-0.13} v(xtop.xbufq.gp)={0.712*vdd+0.13} v(xtop.xbufq.gn)={0.712*vdd-0.13}

.save v(xtop.tp) v(xtop.tn) v(loip) v(loin) v(loqp) v(loqn)
.save v(vtune) v(xtop.xvco.gp) v(xtop.xvco.gn)

.control
set num_threads=1

* band edges, judged for correct division
* Each case starts the tank at the common mode that it showed in the case before it on the same side of
* the band (benches/control/tank_restart.ctl).
* Vectors made during an analysis go with its plot; what the cases keep is made here first.
set tankp = xtop.tp
set tankn = xtop.tn
let cmside = vector(2)
let cmside = 0*cmside + 1.1
let cmnow = 1.1
let cmguess = 1.1
let attempt = 0
let tstop = 30n
let tcm = tstop - 8n
* 4 ps steps at most (benches/control/tank_restart.ctl)
let tmax = 4e-12
* Cases are ordered band 0 high, band 0 low, band 1 high, ... Band 0 is the highest frequency.
let flo = vector(8)
let flo = 0*flo - 1
let vgsworst = 0
let tankdead = 0
let k = 0
while k < 4
  let b1 = floor(k/2)
  let b0 = k - 2*b1
  set band = "$&k"
  let side = 0
  while side < 2
    if side = 0
      set edge = "high"
      let vt = 0.2
    else
      set edge = "low"
      let vt = 1.6
    end
    let cmguess = cmside[side]
    .include benches/control/tank_restart.ctl
    let cmside[side] = cmnow

    let vd = v(xtop.tp) - v(xtop.tn)
    let vi = v(loip) - v(loin)
    let vq = v(loqp) - v(loqn)
    let tend = vecmax(time)

    * estimate the VCO frequency over the last 8 ns (np, ta and tb serve the window below too)
    let tfrom = tend - 8n
    let nmin = 3
    .include benches/control/frequency.ctl
    let fvco = fwin

    * judge the last 20 LO periods
    let divides = 0
    let flocase = -1
    let tankswing = 0
    let vgscase = -1
    if fvco > 0
      let tw = tend - 40/fvco
      let inwin = ta ge tw
      let vwin = time ge tw

      * tank swing
      let tankswing = (vecmax(vwin*vd - 10*(1 - vwin)) - vecmin(vwin*vd + 10*(1 - vwin)))/2

      * worst varactor gate-source voltage, either side
      let vgsp = vecmax(vwin*abs(v(xtop.xvco.gp) - v(vtune)))
      let vgsn = vecmax(vwin*abs(v(xtop.xvco.gn) - v(vtune)))
      let vgscase = max(vgsp, vgsn)

      * correct division against the tank's own phase, with no drift between the window's halves
      .include benches/control/tank_phase.ctl
      let tlo = 2/fvco
      let drift = 1
      .include benches/control/division.ctl
      let flocase = flos[0]
    else
      let tankdead = 1
    end

    * keep f_LO only from a case that divides
    let flocase = flocase*divides + divides - 1
    let caseindex = 2*k + side
    let flo[caseindex] = flocase
    if vgscase < 0
      let tankdead = 1
    end
    let vgsworst = max(vgsworst, vgscase)
    let fvcoghz = fvco/1e9
    let floghz = max(flocase/1e9, 0)
    echo "tuning: band $band $edge divides $&divides, f_VCO $&fvcoghz GHz, tank $&tankswing V, varactor V_GS $&vgscase V"
    echo "lo_b{$band}_{$edge}_ghz = $&floghz"
    if divides = 0
      echo "tuning: band $band $edge does not divide, its edge reads 0"
    end
    destroy all
    let side = side + 1
  end
  let k = k + 1
end

* coverage and overlap, only from cases that divide
let failed = vecmin(flo) lt 0
let lo_low_ghz = 99
let lo_high_ghz = 0
if failed = 0
  let lo_low_ghz = vecmin(flo)/1e9
  let lo_high_ghz = vecmax(flo)/1e9
else
  echo "tuning: a band edge does not divide, lo_low and lo_high read as failing"
end
let overlap_mhz = 1e9
let n = 0
while n < 3
  let top = flo[2*n + 2]
  let bottom = flo[2*n + 1]
  if top < 0 or bottom < 0
    let overlap_mhz = -9999
    echo "tuning: overlap of bands $&n and its neighbour has a case that does not divide"
  else
    let pair_mhz = (top - bottom)/1e6
    echo "tuning: overlap of bands $&n and next $&pair_mhz MHz"
    if overlap_mhz > -9999
      let overlap_mhz = min(overlap_mhz, pair_mhz)
    end
  end
  let n = n + 1
end
echo "lo_low_ghz = $&lo_low_ghz"
echo "lo_high_ghz = $&lo_high_ghz"
echo "overlap_mhz = $&overlap_mhz"

* worst varactor V_GS over the eight cases
if tankdead = 1
  let vgsworst = 99
  echo "tuning: a tank did not oscillate, the varactor V_GS reads as failing"
end
echo "vgs_var_max_v = $&vgsworst"

* tuning curve of band 1, VTUNE 0.2 to 1.6 V in 0.1 V steps, each started from the common mode before it
let cmnow = cmside[0]
* Only the tank is read, so 10 ns runs with the frequency over the last 4 ns are enough: from 6 ns on it
* reads within 0.04 % of its settled value, nearly alike at neighbouring points (a 20 ns run at band 1,
* VTUNE 1.078 V, tt).
let tstop = 10n
let tcm = tstop - 4n
let steps = 15
let fsweep = vector(steps)
let fsweep = 0*fsweep - 1
let m = 0
while m < steps
  let vt = 0.2 + 0.1*m
  let cmguess = cmnow
  let b1 = 0
  let b0 = 1
  .include benches/control/tank_restart.ctl
  let vd = v(xtop.tp) - v(xtop.tn)
  let tfrom = vecmax(time) - 4n
  let nmin = 10
  .include benches/control/frequency.ctl
  let fcase = fwin
  let fsweep[m] = fcase
  let fghz = fcase/1e9
  echo "tuning: band 1 VTUNE $&vt V, tank crossings $&count, f_VCO $&fghz GHz"
  destroy all
  let m = m + 1
end

* steepest 0.1 V step and its slope, from the VCO frequency
let vtune_steep_v = -1
let kvco_max_mhz_per_v = -1
if vecmin(fsweep) > 0
  let slope = abs(fsweep[1,steps-1] - fsweep[0,steps-2])/0.1
  let kvco_max_mhz_per_v = vecmax(slope)/1e6
  let m = 0
  while m < steps - 1
    if slope[m] >= vecmax(slope)
      let vtune_steep_v = 0.25 + 0.1*m
    end
    let m = m + 1
  end
else
  echo "tuning: a sweep point did not oscillate, vtune_steep and kvco read as failing"
end
echo "vtune_steep_v = $&vtune_steep_v"
echo "kvco_max_mhz_per_v = $&kvco_max_mhz_per_v"
.endc

.end
