* noise: VCO phase noise at 1 MHz offset near 4 GHz, Leeson term and the varactors' FM term, per band

* An estimate, not a phase-noise simulation: ngspice has no periodic steady-state or periodic noise
* analysis. Two terms are added, each at the steepest point of the band's tuning law:
*   L_FM = K_VCO^2 S_v / (2 f_m^2), f_m = 1 MHz: baseband noise on the varactor gates (common mode, the
*   half-sum of xtop.xvco.gp and gn, from .noise at 1 MHz) turned into FM by the tuning law's slope there.
*   L_Leeson = 10 log10( (2 F k T / P_s) (1 + (f0/(2 Q_L f_m))^2) ): white noise across the tank at f0.
*   P_s = V_peak^2/(2 R_p),  Q_L and R_p of the tank with the pairs' gain removed (below).
* With F = S_i/(4 k T G), P_s = V_peak^2 G/2 and Q_L = f (dB/df)/(2 G), the Leeson 1/f^2 term is
* S_i/(V_peak (dB/df) f_m)^2 at f0 near the resonance: G = 1/R_p cancels, so how the pairs' loading is
* counted moves F, P_s and Q_L but hardly the estimate.
* Both small-signal runs are at the VCO's balanced operating point, where both pairs conduct all the time
* with their largest g_m; in the oscillating state they switch, their noise is cyclostationary and the
* gates' bias moves with the swing. The tail's noise converted up from 2 f0 and flicker noise converted
* up around the carrier are not in the Leeson term. Both terms hold only in the 1/f^2 region.
* pn_1mhz_dbc is the largest sum over the four bands.
* The phase_noise row is specified on transistors; this deck runs the hand-written schematics of the
* VCO, bias and inductor (whose generic res_high_po resistors make noise: the deck shows one and fails
* if it is silent), and the divider and buffers that the sign-off gives it (extracted, wiring capacitance
* only) loading the tank as in the chain.

* ib and refon (the reference's supply on) are set to 0 for the run that reads the tank's loss with no
* current anywhere; acz and acg switch the two small-signal probes.
.param ib=100u refon=1 vtune=1.25 band0=1 band1=0 cm0=1.1 acz=1 acg=0 igdc=0

.include cells/pinqo.spice

* A .noise run never uses KLU.
.options sparse

* supplies, split as at the top level, and the reference's own supply
vddvco vddvco 0 {vdd}
vdddiv vdddiv 0 {vdd}
vddbuf vddbuf 0 {vdd}
vddref vddref 0 {refon*vdd}

* 100 uA reference with its 1 Mohm source resistance
iref vddref ibias {ib}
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

* Tank probe for the small-signal runs: 1 A into TP and out of TN, so v(tp) - v(tn) is the tank's
* differential impedance Z, and the input-referred density of the .noise run is the total noise current
* density across the tank. Zero in the transient (an open circuit).
iac xtop.tn xtop.tp dc 0 ac {acz}

* Gate resistor probe, a bench instrument: 1 A across xrgp (gp to the gate bias) in the gate run only, so
* that the input-referred density there is the noise current across that resistor; 1 uA DC in one
* operating point only, which flows through xrgp alone (gp's other paths are a capacitor and a gate), so
* that the step of v(gp) - v(vgate) gives its resistance at the corner's temperature.
igate xtop.xvco.vgate xtop.xvco.gp dc {igdc} ac {acg}

* Common-mode probe, a bench instrument loading nothing: two 0.5-gain controlled sources in series,
* v(gcm) = (v(gp) + v(gn))/2.
egcmp gcmhalf 0 xtop.xvco.gp 0 0.5
egcmn gcm gcmhalf xtop.xvco.gn 0 0.5

* start-up kick on the tank at cm0, defined start of both latches
.ic v(xtop.tp)={cm0+0.025} v(xtop.tn)={cm0-0.025}
.ic v(xtop.ip)={vdd-0.1} v(xtop.in)={vdd-0.4} v(xtop.qp)={vdd-0.1} v(xtop.qn)={vdd-0.4}
* the buffers' gates start with the coupling's share of the latch kick, so that the coupling capacitors hold
* no differential charge to decay through the judged window
.ic v(xtop.xbufi.gp)={0.712*vdd+0.13} v(xtop.xbufi.gn)={0.712*vdd-0.13} v(xtop.xbufq.gp)={0.712*vdd+0.13} v(xtop.xbufq.gn)={0.712*vdd-0.13}

.control
set num_threads=1

* what the runs keep, made before the first analysis so that no plot takes them away
let sentinel = -1
let df = 1e6
let kboltz = 1.380649e-23
let tkelvin = $temp + 273.15
let fstart = 3.0e9
let fstop = 5.0e9
let npts = 801
set tankp = xtop.tp
set tankn = xtop.tn
let attempt = 0
let cmnow = 1.1
let cmguess = 1.1
let tstop = 10n
let tcm = 6n
let tmax = 4e-12
* Tuning sweep: VTUNE 1.0 to 1.6 V in 0.1 V steps. The steepest 0.1 V step lies at 1.22-1.39 V in every
* band at the four corners (model sweep at 10 mV steps, doc/sweeps.md), so 1.0-1.6 V holds it with two
* steps to spare below and two above; a band whose steepest step is the first or the last of the sweep
* fails, since its peak may lie outside. Seven 10 ns runs a band (about 4.5 s each at tt), each started at
* the common mode of the point before it.
let nsweep = 7
let vsweep0 = 1.0
let fsweep = vector(7)
let cmsweep = vector(7)
let f0 = sentinel
let vpeak = sentinel
let vbefore = sentinel
let fr = sentinel
let kr = -1
let bslope = sentinel
let zon = sentinel
let sitot = sentinel
let spoly = sentinel
let goff = sentinel
let svgate = sentinel
let sirg = sentinel
let rgate = sentinel
let hgate = sentinel
let vrnoise = sentinel
let vr4ktr = sentinel
let rstep0 = sentinel
let rstep1 = sentinel
* per band: steepest VTUNE, signed K_VCO, S_v, the two terms and their sum
let bandvt = vector(4)
let bandk = vector(4)
let bandsv = vector(4)
let bandlees = vector(4)
let bandfm = vector(4)
let bandsum = vector(4)
let rescheck = 0
let ok = 1
let okk = 1
let cmstart = 1.1
let k = 0
let m = 0
let b1 = 0
let b0 = 1
let vt = 1.25
let vsteep = sentinel
let kvco = 0
let msteep = -1

* Resistance of the gate resistor xrgp at the corner's temperature: its voltage step at 1 uA
op
let rstep0 = v(xtop.xvco.gp) - v(xtop.xvco.vgate)
destroy all
alterparam igdc = 1u
reset
op
let rstep1 = v(xtop.xvco.gp) - v(xtop.xvco.vgate)
destroy all
alterparam igdc = 0
reset
let rgate = (rstep1 - rstep0)/1e-6
echo "noise: gate resistor xrgp $&rgate ohm at $&tkelvin K, from its voltage step at 1 uA"

let k = 0
while k < 4
  let b1 = floor(k/2)
  let b0 = k - 2*b1
  set band = "$&k"
  alterparam ib = 100u
  alterparam refon = 1
  alterparam acz = 1
  alterparam acg = 0

  * 1. Tuning law: f_VCO over the last 4 ns of 10 ns runs (tuning bench: within 0.04 % of settled).
  let tstop = 10n
  let tcm = 6n
  let tmax = 4e-12
  let cmnow = cmstart
  let fsweep = 0*fsweep - 1
  let m = 0
  while m < nsweep
    let vt = vsweep0 + 0.1*m
    let cmguess = cmnow
    .include benches/control/tank_restart.ctl
    let cmsweep[m] = cmnow
    let vd = v(xtop.tp) - v(xtop.tn)
    let tfrom = vecmax(time) - 4n
    let nmin = 10
    .include benches/control/frequency.ctl
    let fsweep[m] = fwin
    let fghz = fsweep[m]/1e9
    echo "noise: band $band VTUNE $&vt V, f_VCO $&fghz GHz"
    destroy all
    let m = m + 1
  end
  let cmstart = cmsweep[0]

  * 2. Steepest 0.1 V step, signed (f falls as VTUNE rises: K_VCO < 0)
  let vsteep = sentinel
  let kvco = 0
  let msteep = -1
  if vecmin(fsweep) gt 0
    let slope = (fsweep[1,nsweep-1] - fsweep[0,nsweep-2])/0.1
    let m = 0
    while m < nsweep - 1
      if abs(slope[m]) ge vecmax(abs(slope))
        let msteep = m
      end
      let m = m + 1
    end
    let vsteep = vsweep0 + 0.1*msteep + 0.05
    let kvco = slope[msteep]
    if msteep = 0 or msteep = nsweep - 2
      echo "noise: band $band, the steepest step is at the sweep's edge"
      let msteep = -1
    end
  else
    echo "noise: band $band, a sweep point did not oscillate"
  end
  let kmhz = kvco/1e6
  echo "noise: band $band steepest step at VTUNE $&vsteep V, K_VCO $&kmhz MHz/V"

  let f0 = sentinel
  let vpeak = sentinel
  let vbefore = sentinel
  let fr = sentinel
  let kr = -1
  let bslope = sentinel
  let zon = sentinel
  let sitot = sentinel
  let spoly = sentinel
  let goff = sentinel
  let svgate = sentinel
  let sirg = sentinel
  let rescheck = 0
  if msteep ge 0
    * 3. Swing and frequency at the steepest point: 12 ns from the sweep's common mode there, the last
    * 5 ns counted, 4 ps steps (a third of the time of 2 ps; tank_restart.ctl).
    let vt = vsteep
    let cmguess = (cmsweep[msteep] + cmsweep[msteep + 1])/2
    let tstop = 12n
    let tcm = 7n
    let tmax = 4e-12
    .include benches/control/tank_restart.ctl
    let vd = v(xtop.tp) - v(xtop.tn)
    let tend = vecmax(time)
    let tfrom = tend - 5n
    let nmin = 8
    .include benches/control/frequency.ctl
    if fwin gt 0
      let f0 = fwin
    end
    * V_peak: half the peak-to-peak differential swing over the last ns, and the ns before it
    let w1 = time ge tend - 1n
    let w2 = (time ge tend - 2n) and (time lt tend - 1n)
    let vpeak = (vecmax(w1*vd - 10*(1 - w1)) - vecmin(w1*vd + 10*(1 - w1)))/2
    let vbefore = (vecmax(w2*vd - 10*(1 - w2)) - vecmin(w2*vd + 10*(1 - w2)))/2
    destroy all
    let f0_ghz = f0/1e9
    echo "noise: band $band oscillation $&f0_ghz GHz, tank swing $&vpeak V (the ns before $&vbefore V) peak differential"

    * 4. Bias on, the balanced operating point: tank resonance and its susceptance slope.
    * Y = 1/Z; at the resonance (peak of |Z|) dB/dw = 2 C of the tank with the pairs' capacitance biased.
    ac lin $&npts $&fstart $&fstop
    let z = v(xtop.tp) - v(xtop.tn)
    let zm = mag(z)
    let index = vector(length(zm))
    let peak = zm ge vecmax(zm)
    let kpeak = nint(mean(peak*index)/mean(peak))
    if kpeak gt 0 and kpeak lt npts - 1
      let kr = kpeak
      let fr = real(frequency[kpeak])
      let zon = zm[kpeak]
      let bim = imag(1/z)
      let freal = real(frequency)
      let bslope = (bim[kpeak + 1] - bim[kpeak - 1])/(freal[kpeak + 1] - freal[kpeak - 1])
    end
    destroy all

    * 5. .noise at the resonance: the total noise current density across the tank (input-referred to the
    * 1 A probe, i.e. S_v/|Z|^2), every device's and resistor's noise included, and the varactor gate
    * resistors' share of it.
    if fr gt 0
      let fa = fr - 1e6
      let fb = fr + 1e6
      noise v(xtop.tp,xtop.tn) iac lin 3 $&fa $&fb 1
      * the densities are in noise1 (noise2, left current, holds the integrals)
      setplot noise1
      let sitot = inoise_spectrum[1]^2
      let spoly = 0
      foreach part rhead rbody
        let spoly = spoly + onoise_r.xtop.xvco.xrgp.{$part}[1]^2 + onoise_r.xtop.xvco.xrgn.{$part}[1]^2
      end
      let spoly = spoly/zon^2
      destroy all
    end
    let fr_ghz = fr/1e9
    echo "noise: band $band resonance $&fr_ghz GHz with bias on, |Z| $&zon ohm, dB/df $&bslope S/Hz"
    echo "noise: band $band total noise current $&sitot A^2/Hz, varactor gate resistors $&spoly A^2/Hz of it"

    * 6. .noise at 1 MHz, same operating point: the common-mode density on the varactor gates, and the
    * noise current of the gate resistor xrgp, input-referred to the probe across it.
    alterparam acz = 0
    alterparam acg = 1
    reset
    noise v(gcm) igate lin 3 0.99e6 1.01e6 1
    setplot noise1
    let svgate = onoise_spectrum[1]^2
    let hgate = (onoise_spectrum[1]/inoise_spectrum[1])^2
    * xrgp is the kit's generic res_high_po, whose two parts are rhead and rbody; a netlist without them
    * (the fixed-width models of an extraction) leaves sirg unset, and the band fails.
    let sirg = (onoise_r.xtop.xvco.xrgp.rhead[1]^2 + onoise_r.xtop.xvco.xrgp.rbody[1]^2)/hgate
    destroy all
    let svnv = sqrt(svgate)*1e9
    echo "noise: band $band varactor gate common mode $&svnv nV/rtHz at 1 MHz"
    * 4kTR of xrgp: from its noise current in .noise times its resistance, and from its resistance
    if sirg ge 0 and rgate gt 0
      let vrnoise = sqrt(sirg)*rgate*1e9
      let vr4ktr = sqrt(4*kboltz*tkelvin*rgate)*1e9
      let rescheck = vrnoise/vr4ktr
      echo "noise: band $band gate resistor xrgp $&rgate ohm: $&vrnoise nV/rtHz in .noise, 4kTR gives $&vr4ktr nV/rtHz"
    else
      echo "noise: band $band, no noise density or resistance of the gate resistor xrgp"
    end

    * 7. Reference off (source at 0 A, its supply at 0 V, so its 1 Mohm holds IBIAS at VSS): the tank's
    * loss conductance at the same frequency with no current in the pairs. R_p = 1/G_off holds the
    * inductor, varactors, band switches and the divider input. Q_L = f (dB/df)/(2 G_off): the tank's
    * capacitance as biased, its loss without the pairs' gain and noise (their noise is in F).
    alterparam ib = 0
    alterparam refon = 0
    alterparam acz = 1
    alterparam acg = 0
    reset
    ac lin $&npts $&fstart $&fstop
    let z = v(xtop.tp) - v(xtop.tn)
    if kr gt 0
      let goff = real(1/z[kr])
    end
    destroy all
  end

  * 8. The two terms and their sum
  let okk = 1
  if f0 lt 3.2e9 or f0 gt 4.8e9
    echo "noise: band $band, no oscillation at 3.2-4.8 GHz in the swing run"
    let okk = 0
  end
  if vpeak le 0 or vbefore le 0
    let okk = 0
  else
    if abs(vpeak/vbefore - 1) ge 0.02
      echo "noise: band $band, swing not settled, the last two 1 ns windows differ by 2 % or more"
      let okk = 0
    end
  end
  if goff le 0 or bslope le 0 or sitot le 0 or svgate le 0 or kvco ge 0
    echo "noise: band $band, no tank loss, susceptance slope, noise density or falling tuning law"
    let okk = 0
  end
  if spoly le 0
    echo "noise: band $band, the varactor gate resistors make no noise in .noise at the resonance"
    let okk = 0
  end
  if rescheck lt 0.95 or rescheck gt 1.05
    echo "noise: band $band, xrgp's noise in .noise is not its 4kTR (ratio $&rescheck)"
    let okk = 0
  end
  let bandvt[k] = vsteep
  let bandk[k] = kvco
  let bandsv[k] = svgate
  if okk = 1
    let rp = 1/goff
    let ql = fr*bslope/(2*goff)
    let ps = vpeak^2/(2*rp)
    let fexcess = sitot/(4*kboltz*tkelvin*goff)
    let lees = 10*log10((2*fexcess*kboltz*tkelvin/ps)*(1 + (f0/(2*ql*df))^2))
    let lfm = 10*log10(kvco^2*svgate/(2*df^2))
    let bandlees[k] = lees
    let bandfm[k] = lfm
    let bandsum[k] = 10*log10(10^(lees/10) + 10^(lfm/10))
    let ps_uw = ps*1e6
    let lsum = bandsum[k]
    echo "noise: band $band R_p $&rp ohm, Q_L $&ql, P_s $&ps_uw uW, F $&fexcess at $&tkelvin K"
    echo "noise: band $band at VTUNE $&vsteep V: Leeson $&lees, FM $&lfm, sum $&lsum dBc/Hz at 1 MHz"
  else
    let ok = 0
    echo "noise: band $band, the estimate cannot be made"
  end
  let k = k + 1
end

* 9. The worst band: its sum is the figure, its terms are printed beside it
if ok = 1
  let worst = vecmax(bandsum)
  let kw = -1
  let k = 0
  while k < 4
    if bandsum[k] ge worst and kw lt 0
      let kw = k
    end
    let k = k + 1
  end
  let pn_1mhz_dbc = bandsum[kw]
  let pn_leeson_dbc = bandlees[kw]
  let pn_fm_dbc = bandfm[kw]
  let kvco_mhz_per_v = bandk[kw]/1e6
  let sv_nv_rthz = sqrt(bandsv[kw])*1e9
  let vtune_steep_v = bandvt[kw]
  let band = kw
  echo "band = $&band"
  echo "vtune_steep_v = $&vtune_steep_v"
  echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
  echo "sv_nv_rthz = $&sv_nv_rthz"
  echo "pn_leeson_dbc = $&pn_leeson_dbc"
  echo "pn_fm_dbc = $&pn_fm_dbc"
  echo "pn_1mhz_dbc = $&pn_1mhz_dbc"
else
  echo "noise: a band's estimate could not be made, pn_1mhz_dbc is not printed"
end
.endc

.end
