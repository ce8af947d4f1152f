* noise: VCO phase noise at 1 MHz offset near 4 GHz, Leeson estimate from .noise, loaded Q and swing

* An estimate, not a phase-noise simulation: ngspice has no periodic steady-state or periodic noise
* analysis. The excess-noise factor F comes from a small-signal .noise at the VCO's balanced operating
* point, where both pairs conduct all the time with their largest g_m; in the oscillating state they
* switch and their noise is cyclostationary. The tail's noise converted up from 2 f0 and all flicker
* noise converted up around the carrier are not in it. The estimate holds only in the 1/f^2 region.
*   L(df) = 10 log10( (2 F k T / P_s) (1 + (f0/(2 Q_L df))^2) ),  df = 1 MHz
*   P_s = V_peak^2/(2 R_p),  Q_L and R_p of the tank with the pairs' gain removed (below).
* With F = S_i/(4 k T G), P_s = V_peak^2 G/2 and Q_L = f (dB/df)/(2 G), the 1/f^2 term is
* S_i/(V_peak (dB/df) df)^2 at f0 near the resonance: G = 1/R_p cancels, so how the pairs' loading is
* counted moves F, P_s and Q_L but hardly the estimate.
* The phase_noise row is specified on transistors; this deck runs the hand-written schematics of every
* block, the divider and the buffers loading the tank as in the chain.

* band 1 (B1 = 0, B0 = VDD), VTUNE 1.25 V: near 4 GHz at tt. ib and refon (the reference's supply on)
* are set to 0 for the run that reads the tank's loss with no current anywhere.
.param ib=100u refon=1 vtune=1.25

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
vb1 b1source 0 0
rb1 b1source b1 1k
vb0 b0source 0 {vdd}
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
iac xtop.tn xtop.tp dc 0 ac 1

* swing run only: start-up kick on the tank, defined start of both latches
.ic v(xtop.tp)=1.0 v(xtop.tn)=0.95
.ic v(xtop.ip)={vdd-0.1} v(xtop.in)={vdd-0.4} v(xtop.qp)={vdd-0.1} v(xtop.qn)={vdd-0.4}
* the buffers' gates start with the coupling's share of the latch kick, so that the coupling capacitors hold
* no differential charge to decay through the judged window
.ic v(xtop.xbufi.gp)={0.712*vdd+0.13} v(xtop.xbufi.gn)={0.712*vdd-0.13} v(xtop.xbufq.gp)={0.712*vdd+0.13} v(xtop.xbufq.gn)={0.712*vdd-0.13}

.control
set num_threads=1

* what the runs keep, made before the first analysis so that no plot takes them away
let sentinel = -1
let f0 = sentinel
let vpeak = sentinel
let vbefore = sentinel
let fr = sentinel
let kr = -1
let bslope = sentinel
let zon = sentinel
let sitot = sentinel
let sicheck = sentinel
let spoly = sentinel
let goff = sentinel
let fstart = 3.0e9
let fstop = 5.0e9
let npts = 801
let df = 1e6
let kboltz = 1.380649e-23
let tkelvin = $temp + 273.15

* 1. Swing and frequency: 15 ns kicked by .ic, the last 5 ns counted.
tran 2p 15n 0 2p
let vd = v(xtop.tp) - v(xtop.tn)
let np = length(time)
let tend = vecmax(time)
let ta = time[0,np-2]
let tb = time[1,np-1]
let sa = vd[0,np-2]
let sb = vd[1,np-1]
let rise = (ta ge tend - 5n) and (sa lt 0) and (sb ge 0)
let count = mean(rise)*length(rise)
let tcross = ta - sa*(tb - ta)/(rise*(sb - sa) + 1 - rise)
let tfirst = vecmin(rise*tcross + 1 - rise)
let tlast = vecmax(rise*tcross)
if count ge 8
  let f0 = (count - 1)/(tlast - tfirst)
end
* V_peak: half the peak-to-peak differential swing over the last ns, and the ns before it
let w1 = time ge tend - 1n
let w2 = (time ge tend - 2n) and (time lt tend - 1n)
let vpeak = (vecmax(w1*vd - 10*(1 - w1)) - vecmin(w1*vd + 10*(1 - w1)))/2
let vbefore = (vecmax(w2*vd - 10*(1 - w2)) - vecmin(w2*vd + 10*(1 - w2)))/2
destroy all
let f0_ghz = sentinel
if f0 gt 0
  let f0_ghz = f0/1e9
end
echo "noise: oscillation $&f0_ghz GHz, tank swing $&vpeak V (the ns before $&vbefore V) peak differential"

* 2. Bias on, the balanced operating point: tank resonance and its susceptance slope.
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

* 3. .noise at the same operating point, at the resonance: the total noise current density across the
* tank (input-referred to the 1 A probe, i.e. S_v/|Z|^2), every device's and resistor's noise included.
* The poly resistors must make noise: the varactor gate resistors' share is read from the summary.
if fr gt 0
  let fa = fr - 1e6
  let fb = fr + 1e6
  noise v(xtop.tp,xtop.tn) iac lin 3 $&fa $&fb 1
  * the densities are in noise1 (noise2, left current, holds the integrals)
  setplot noise1
  let sitot = inoise_spectrum[1]^2
  let sicheck = onoise_spectrum[1]^2/zon^2
  let spoly = 0
  foreach part rhead rbody
    let spoly = spoly + onoise_r.xtop.xvco.xrgp.{$part}[1]^2 + onoise_r.xtop.xvco.xrgn.{$part}[1]^2
  end
  let spoly = spoly/zon^2
  destroy all
end
let fr_ghz = fr/1e9
echo "noise: resonance $&fr_ghz GHz with bias on, |Z| $&zon ohm, dB/df $&bslope S/Hz"
echo "noise: total noise current $&sitot A^2/Hz (S_v/|Z|^2 $&sicheck A^2/Hz)"
echo "noise: varactor gate poly resistors $&spoly A^2/Hz of it"

* 4. Reference off (source at 0 A, its supply at 0 V, so its 1 Mohm holds IBIAS at VSS): the tank's loss
* conductance at the same frequency with no current in the pairs. R_p = 1/G_off holds the inductor,
* varactors, band switches and the divider input. Q_L = f (dB/df)/(2 G_off): the tank's capacitance as
* biased, its loss without the pairs' gain and noise (their noise is in F).
alterparam ib = 0
alterparam refon = 0
reset
ac lin $&npts $&fstart $&fstop
let z = v(xtop.tp) - v(xtop.tn)
if kr gt 0
  let goff = real(1/z[kr])
end
destroy all

* 5. Leeson
let pn_1mhz_dbc = 0
let fexcess = sentinel
let ql = sentinel
let ps = sentinel
let rp = sentinel
let ok = 1
if f0 lt 3.6e9 or f0 gt 4.4e9
  echo "noise: no oscillation near 4 GHz in the swing run"
  let ok = 0
end
if vpeak le 0 or vbefore le 0
  let ok = 0
else
  if abs(vpeak/vbefore - 1) ge 0.02
    echo "noise: swing not settled, the last two 1 ns windows differ by 2 % or more"
    let ok = 0
  end
end
if goff le 0 or bslope le 0 or sitot le 0
  echo "noise: no tank loss, susceptance slope or noise density from the small-signal runs"
  let ok = 0
end
if spoly le 0
  echo "noise: the poly resistors make no noise in .noise"
  let ok = 0
end
if ok = 1
  let rp = 1/goff
  let ql = fr*bslope/(2*goff)
  let ps = vpeak^2/(2*rp)
  let fexcess = sitot/(4*kboltz*tkelvin*goff)
  let lfactor = (2*fexcess*kboltz*tkelvin/ps)*(1 + (f0/(2*ql*df))^2)
  let pn_1mhz_dbc = 10*log10(lfactor)
  let ps_uw = ps*1e6
  echo "noise: R_p $&rp ohm, Q_L $&ql, P_s $&ps_uw uW, F $&fexcess at $&tkelvin K"
else
  echo "noise: the estimate cannot be made, pn_1mhz_dbc reads 0"
end
echo "f_osc_ghz = $&f0_ghz"
echo "q_loaded = $&ql"
echo "excess_noise_factor = $&fexcess"
echo "pn_1mhz_dbc = $&pn_1mhz_dbc"
.endc

.end
