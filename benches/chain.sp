* chain: the whole top level tuned to f_LO = 2.000 GHz, division, gate swing and power

* The iq_nominal row is specified with the divider core extracted: the sign-off gives this deck the pinqo_div
* netlist extracted in the same run (signoff/pinqo.toml).

* The final run is tfinal long, so that the I/Q figure is judged settled: meas/iq_phase.tcl prints the
* rising-edge error over the last 20 LO periods and its drift against the 20 before them (row iq_settled).
* With a 24 ns run the drift read 0.22 to 0.37 deg; at 48 ns it reads at most 0.010 deg over the four corners
* (80 ns runs cut at 4 ns steps, extracted core, 2026-12-25; doc/design-notes.md).
.param band0=1 band1=0 vtune=0.9 cm0=1.1 tfinal=48n
.csparam tfinal={tfinal}

.include cells/pinqo.spice

* supplies, split as at the top level, and the reference's own supply
vddvco vddvco 0 {vdd}
vdddiv vdddiv 0 {vdd}
vddbuf vddbuf 0 {vdd}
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
.save v(xtop.xdiv.ckpg) v(xtop.xdiv.ckng)
.save i(vddvco) i(vdddiv) i(vddbuf) i(vddref) v(vddvco) v(vdddiv) v(vddbuf) v(vddref)

.control
set num_threads=1
let ftarget = 4e9

* VCO frequency of the tank over the last 4 ns of a 10 ns run, -1 when it does not oscillate
* Frequency falls as VTUNE rises. The search starts warm (phase 3) in band 1 at VTUNE vwarm, where the
* chain lands at tt, and takes at most three local steps from there (the first with kwarm, the slope there
* at tt, the next through the last two points); a point within 0.2 % is taken. Otherwise each band's edges
* are read (phases 0 and 1: VTUNE 0.2 and 1.6 V), the warm points narrowing the bracket in band 1; if
* 4 GHz lies outside, the next band is read (at most three bands, none twice); inside, a counted search
* (phase 2: interpolation kept inside the bracket, the Illinois rule halving a kept end's weight) runs at
* most 8 steps and stops within 0.2 %. Phase -1: no VTUNE found. A warm start that fails costs at most
* three runs, never the result. Each run starts the tank at the common mode that it showed in an earlier
* run near the same point (benches/control/tank_restart.ctl); the search's runs take 4 ps steps at most,
* the final run 2 ps. From 6 ns on a run reads f_VCO within 0.04 % of its settled value (a 20 ns run,
* band 1, VTUNE 1.078 V, tt), and the final run checks f_LO within 0.5 %.
* Vectors made during an analysis go with its plot; what the search keeps is made here first.
set tankp = xtop.tp
set tankn = xtop.tn
let tstop = 10n
let tcm = 6n
let tmax = 4e-12
let tolerance = 0.002
let vwarm = 1.08
let cmwarm = 1.12
let kwarm = -0.7e9
let wsteps = 0
let vlast = -1
let flast = -1
let vabove = -1
let fabove = -1
let vbelow = -1
let fbelow = -1
let attempt = 0
let cmnow = 1.1
let band = 1
let bands = 1
let tried = vector(4)
let tried = 0*tried
let tried[band] = 1
let phase = 3
let step = 0
let found = 0
let vfound = -1
let cmfound = -1
let fstep = -1
let cmstep = -1
let vt = 0.2
let cmguess = 1.1
let cmside = vector(2)
let cmside = 0*cmside + 1.1
let cmedge = vector(2)
let fedge = vector(2)
let fedge = 0*fedge - 1
let va = 0.2
let fa = -1
let vb = 1.6
let fb = -1
let kept = 0
let next = -1
let attempt = 0
while found = 0 and phase ge 0
  let b1 = floor(band/2)
  let b0 = band - 2*b1
  if phase = 3
    let vt = vwarm
    let cmguess = cmwarm
  end
  if phase lt 2
    let vt = 0.2 + 1.4*phase
    let cmguess = cmside[phase]
  end
  if phase = 2
    let vt = va + (fa - ftarget)*(vb - va)/(fa - fb)
    let vt = max(vt, va + 0.1*(vb - va))
    let vt = min(vt, vb - 0.1*(vb - va))
    let cmguess = cmedge[0] + (cmedge[1] - cmedge[0])*(vt - 0.2)/1.4
  end
  .include benches/control/tank_restart.ctl
  let vd = v(xtop.tp) - v(xtop.tn)
  let tfrom = tcm
  let nmin = 8
  .include benches/control/frequency.ctl
  let fcase = fwin
  let fstep = fcase
  let cmstep = cmnow
  let fghz = fcase/1e9
  if phase = 3
    echo "chain: warm step $&wsteps, band $&band VTUNE $&vt V, f_VCO $&fghz GHz, tank CM $&cmstep V from $&cmguess V"
  end
  if phase lt 2
    echo "chain: band $&band VTUNE $&vt V, f_VCO $&fghz GHz, tank CM $&cmstep V from $&cmguess V"
  end
  if phase = 2
    echo "chain: search step $&step, VTUNE $&vt V, f_VCO $&fghz GHz, tank CM $&cmstep V from $&cmguess V"
  end
  destroy all
  if phase = 3
    if fstep > 0 and abs(fstep/ftarget - 1) < tolerance
      let found = 1
      let vfound = vt
      let cmfound = cmstep
    else
      if fstep > 0
        * the nearest points either side of the target, for the bracket if the local steps fail
        if fstep > ftarget
          if vabove < 0 or vt > vabove
            let vabove = vt
            let fabove = fstep
          end
        else
          if vbelow < 0 or vt < vbelow
            let vbelow = vt
            let fbelow = fstep
          end
        end
        let slope = kwarm
        if wsteps > 0 and vt ne vlast
          let slope = (fstep - flast)/(vt - vlast)
        end
        let vlast = vt
        let flast = fstep
        let wsteps = wsteps + 1
        let vwarm = vt
        if slope < 0
          let vwarm = vt + (ftarget - fstep)/slope
        end
        let cmwarm = cmstep
        if wsteps ge 3 or slope ge 0 or vwarm lt 0.2 or vwarm gt 1.6
          let phase = 0
        end
      else
        let phase = 0
      end
    end
  else
    if phase lt 2
      let fedge[phase] = fstep
      let cmedge[phase] = cmstep
      if fstep > 0
        let cmside[phase] = cmstep
      end
      let phase = phase + 1
    else
      if fstep < 0
        echo "chain: the tank stopped in the search in band $&band"
        let phase = -1
      else
        if abs(fstep/ftarget - 1) < tolerance
          let found = 1
          let vfound = vt
          let cmfound = cmstep
        else
          * Illinois: an end kept a second time in a row counts half as far from the target
          if fstep > ftarget
            if kept = 1
              let fb = ftarget + (fb - ftarget)/2
            end
            let va = vt
            let fa = fstep
            let kept = 1
          else
            if kept = -1
              let fa = ftarget + (fa - ftarget)/2
            end
            let vb = vt
            let fb = fstep
            let kept = -1
          end
        end
      end
      let step = step + 1
      if found = 0 and phase = 2 and step ge 8
        echo "chain: the search in band $&band ended outside 0.2 %"
        let phase = -1
      end
    end
  end

  * both edges read: search in this band, or read the next one
  if phase = 2 and step = 0
    let next = band
    if fedge[0] < 0 or fedge[1] < 0
      echo "chain: band $&band does not oscillate at an edge"
      let phase = -1
    else
      if fedge[1] > ftarget
        let next = band + 1
      end
      if fedge[0] < ftarget
        let next = band - 1
      end
    end
    if phase = 2 and next = band
      let va = 0.2
      let fa = fedge[0]
      let vb = 1.6
      let fb = fedge[1]
      let kept = 0
      * the warm points, in their band, narrow the bracket
      if band = 1 and vabove > 0
        let va = vabove
        let fa = fabove
      end
      if band = 1 and vbelow > 0
        let vb = vbelow
        let fb = fbelow
      end
    end
    if phase = 2 and next ne band
      if next lt 0 or next gt 3 or bands ge 3
        echo "chain: 4 GHz lies outside band $&band and no further band is read"
        let phase = -1
      else
        if tried[next] = 1
          echo "chain: band $&next was tried already"
          let phase = -1
        else
          let band = next
          let tried[band] = 1
          let bands = bands + 1
          let fedge = 0*fedge - 1
          let phase = 0
        end
      end
    end
  end
end

* final run at the VTUNE found: tfinal long, judge the last 20 LO periods
let div_ratio = 0
let vgate_mv = 0
let power_mw = 0
let divides = 0
if found = 1
  let b1 = floor(band/2)
  let b0 = band - 2*b1
  alterparam band0 = $&b0
  alterparam band1 = $&b1
  alterparam vtune = $&vfound
  alterparam cm0 = $&cmfound
  reset
  tran 2p $&tfinal 0 2p

  let vd = v(xtop.tp) - v(xtop.tn)
  let vi = v(loip) - v(loin)
  let vq = v(loqp) - v(loqn)
  let vg = v(xtop.xdiv.ckpg) - v(xtop.xdiv.ckng)
  let np = length(time)
  let tend = vecmax(time)
  let ta = time[0,np-2]
  let tb = time[1,np-1]

  * input frequency from the tank's own rising crossings over the last 20 LO periods
  let tw = tend - 40/ftarget
  let inwin = ta ge tw
  let vwin = time ge tw
  let sa = vd[0,np-2]
  let sb = vd[1,np-1]
  let rise = inwin and (sa lt 0) and (sb ge 0)
  let tankcount = mean(rise)*length(rise)
  let tcross = ta - sa*(tb-ta)/(rise*(sb-sa) + 1 - rise)
  let tfirst = vecmin(rise*tcross + 1 - rise)
  let tlast = vecmax(rise*tcross)
  let fin = -1
  if tankcount >= 30
    let fin = (tankcount - 1)/(tlast - tfirst)
  end
  let tankswing = (vecmax(vwin*vd - 10*(1 - vwin)) - vecmin(vwin*vd + 10*(1 - vwin)))/2
  let vgate_mv = 1000*vecmax(vwin*abs(vg))

  * correct division against the tank's own phase, with no drift between the window's halves
  let divides = 0
  .include benches/control/tank_phase.ctl
  let tlo = 2/ftarget
  let drift = 1
  .include benches/control/division.ctl
  if fin < 0
    let divides = 0
    echo "chain: the tank does not oscillate in the final run"
  end
  let worst = ratios[0]
  if abs(ratios[1] - 2) > abs(worst - 2)
    let worst = ratios[1]
  end
  let fvco_ghz = fin/1e9
  let flo_check = fin/2/1e9
  if abs(flo_check/2 - 1) >= 0.005
    echo "chain: f_LO $&flo_check GHz is outside 2.000 GHz +- 0.5 %"
    let divides = 0
  end
  let div_ratio = worst*divides

  * power from the four supplies, the reference's included, over the window
  let width = inwin*(tb - ta)
  let ptotal = -(v(vddvco)*i(vddvco) + v(vdddiv)*i(vdddiv) + v(vddbuf)*i(vddbuf) + v(vddref)*i(vddref))
  let power_mw = 1000*mean(width*(ptotal[0,np-2] + ptotal[1,np-1])/2)/mean(width)
  let ivco = -i(vddvco)
  let idiv = -i(vdddiv)
  let ibuf = -i(vddbuf)
  let ivco_ma = 1000*mean(width*(ivco[0,np-2] + ivco[1,np-1])/2)/mean(width)
  let idiv_ma = 1000*mean(width*(idiv[0,np-2] + idiv[1,np-1])/2)/mean(width)
  let ibuf_ma = 1000*mean(width*(ibuf[0,np-2] + ibuf[1,np-1])/2)/mean(width)
  echo "chain: band $&band, VTUNE $&vfound V, f_VCO $&fvco_ghz GHz, tank $&tankswing V peak differential"
  echo "chain: VDD_VCO $&ivco_ma mA, VDD_DIV $&idiv_ma mA, VDD_BUF $&ibuf_ma mA"
  echo "chain: divides $&divides"

  * I and Q over the window for the phase measurement (meas/iq_phase.tcl)
  * The whole record is written; the script takes its last 40 periods, as two windows of 20.
  set wr_singlescale
  set wr_vecnames
  wrdata iq.txt vi vq
  echo "vgate_mv = $&vgate_mv"
  echo "band = $&band"
  echo "vtune_v = $&vfound"
  echo "f_vco_ghz = $&fvco_ghz"
  echo "power_mw = $&power_mw"
else
  echo "chain: no VTUNE brings f_LO to 2.000 GHz within 0.2 %, the run fails"
end
echo "div_ratio = $&div_ratio"
.endc

.end
