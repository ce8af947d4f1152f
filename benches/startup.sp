* startup: VCO start-up from tank noise alone, bias stepped on at t = 0, band 3, VTUNE = 1.6 V

* Band 3 (B1 = B0 = VDD) at VTUNE = 1.6 V is the lowest frequency of the whole tuning range, where the
* tank's parallel resistance (omega*L)^2/R is smallest: the hardest start, so the case shown at every corner.
* The vco_starts and vco_startup rows are specified on transistors; this deck runs the divider core and
* the buffers as extracted from their layouts (signoff/pinqo.toml) and the other blocks' schematics.

* ib0: the reference source's value at t = 0. The transient runs at 0 (the source off, then stepped on;
* before the step its 1 Mohm, returned to VDD, already feeds IBIAS up to VDD/1 Mohm, so the bias block's
* mirror gates start near threshold); the bias-on small-signal run sets it to 100 uA. refon: the reference's
* supply on (1), or off (0) for the small-signal run that reads the tank's loss with no current anywhere.
* seedsigma and tseed: the tank noise seed's standard deviation and step, set from the .noise run below
* before the transient.
.param ib0=0 refon=1 seedsigma=0 tseed=10p

* tankrecord: 1 writes the tank's differential voltage of the start-up run to tank.txt in the run folder
* (make sweep-startup sets it with --at); the sign-off leaves it at 0.
.param tankrecord=0
.csparam tankrecord={tankrecord}

.include cells/pinqo.spice

* A .noise run never uses KLU.
.options sparse

* supplies, split as at the top level, and the reference's own supply
vddvco vddvco 0 {vdd}
vdddiv vdddiv 0 {vdd}
vddbuf vddbuf 0 {vdd}
vddref vddref 0 {refon*vdd}

* 100 uA reference stepped on over 300 ps, with its 1 Mohm source resistance
iref vddref ibias pwl(0 {ib0} 300p 100u)
rrefsource vddref ibias 1meg

* band 3 and the top of the tuning range, through 1 kohm
vtune vtsource 0 1.6
rtune vtsource vtune 1k
vb1 b1source 0 {vdd}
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
* differential impedance Z. Zero in the transient (an open circuit).
iac xtop.tn xtop.tp dc 0 ac 1

* The only seed of the start-up: devices are silent in a transient. A gaussian current across the tank,
* a new draw every tseed, standard deviation from the .noise run. trrandom repeats for a fixed seed.
itankseed xtop.tn xtop.tp dc 0 trrandom(2 {tseed} 0 {seedsigma} 0)

.control
set num_threads=1

* what the runs keep, made before the first analysis so that no plot takes them away
let sentinel = -1
let fon = sentinel
let kon = -1
let gon = sentinel
let goff = sentinel
let foff = sentinel
let zoff = sentinel
let zsqint = sentinel
let seedrms = sentinel
let sv = sentinel
let si = sentinel
let sicheck = sentinel
let sigma = sentinel
let noiserms = sentinel
let loop_gain = sentinel
let tseed = 10e-12
let fstart = 2.5e9
let fstop = 5.5e9
let npts = 601

* 1. Bias on: the small-signal tank at the symmetric operating point with 100 uA of reference.
* With 1 A across the tank, Y = 1/Z. Its resonance is the peak of |Z| (Im Y = 0); Re Y there is what is
* left of the tank's loss conductance with both pairs active, negative when the VCO can start.
alterparam ib0 = 100u
reset
ac lin $&npts $&fstart $&fstop
let z = v(xtop.tp) - v(xtop.tn)
let zm = mag(z)
let index = vector(length(zm))
let peak = zm ge vecmax(zm)
let kpeak = nint(mean(peak*index)/mean(peak))
if kpeak gt 0 and kpeak lt npts - 1
  let kon = kpeak
  let fon = real(frequency[kpeak])
  let gon = real(1/z[kpeak])
end
destroy all

* 2. Reference off: the source at 0 A and its supply at 0 V, so that its 1 Mohm holds IBIAS at VSS and no
* block carries current. Re Y at the bias-on resonance is then the tank's loss conductance G_off
* (inductor, varactors, band switches, divider input), with the pairs' gain gone.
*   loop_gain = (G_off - G_on)/G_off = (g_m,n + g_m,p)/2 * R_p,   G = Re(1/Z), R_p = 1/G_off
* The divider's input is biased in the first run only; what it adds to the loss there counts against
* the pairs, so the figure is, if anything, low.
alterparam ib0 = 0
alterparam refon = 0
reset
ac lin $&npts $&fstart $&fstop
let z = v(xtop.tp) - v(xtop.tn)
if kon ge 0
  let goff = real(1/z[kon])
end
destroy all
if goff gt 0 and gon gt sentinel
  let loop_gain = (goff - gon)/goff
end
let fon_ghz = fon/1e9
let rp = 1/goff
echo "startup: tank resonance $&fon_ghz GHz with bias on"
echo "startup: G_on $&gon S, G_off $&goff S, R_p $&rp ohm"

* 3. The t = 0 state: the source at 0 A, its 1 Mohm feeding the reference a few uA from VDD, so the pairs
* carry a few tens of uA. Resonance, |Z| there and the integral of |Z|^2 for the seed below.
alterparam refon = 1
reset
ac lin $&npts $&fstart $&fstop
let z = v(xtop.tp) - v(xtop.tn)
let zm = mag(z)
let index = vector(length(zm))
let peak = zm ge vecmax(zm)
let kpeak = nint(mean(peak*index)/mean(peak))
if kpeak gt 0 and kpeak lt npts - 1
  let foff = real(frequency[kpeak])
  let zoff = zm[kpeak]
  let zsqint = mean(zm^2)*length(zm)*(fstop - fstart)/(npts - 1)
end
destroy all
let foff_ghz = foff/1e9
echo "startup: tank resonance $&foff_ghz GHz at t = 0, |Z| $&zoff ohm"

* 4. Noise seed from .noise of the tank at the t = 0 state.
* Reference source at 0 A because that is the state the seed acts in, and the only state where the
* small-signal circuit is stable: with the bias on the pairs' negative conductance exceeds the tank's loss
* and .noise of an unstable linear circuit means nothing. Once the bias is on the real pairs add their own
* channel noise, which this seed leaves out, so the seed is smaller than the real one and the start-up time
* it gives is conservative. From the output density S_v at the t = 0 resonance and |Z| there, the equivalent
* current density across the tank is S_i = S_v/|Z|^2 (one-sided, A^2/Hz). A gaussian current held for tseed
* has the one-sided density 2*sigma^2*tseed near DC (sinc^2, 0.4 % low at 3.5 GHz for 10 ps), so sigma =
* sqrt(S_i/(2*tseed)). The input-referred density of the same run is printed as a check.
if foff gt 0
  let fa = foff - 1e6
  let fb = foff + 1e6
  noise v(xtop.tp,xtop.tn) iac lin 3 $&fa $&fb
  * the densities are in noise1 (noise2, left current, holds the integrals)
  setplot noise1
  let sv = onoise_spectrum[1]^2
  let sicheck = inoise_spectrum[1]^2
  destroy all
end
if sv gt 0 and zoff gt 0
  let si = sv/zoff^2
  let sigma = sqrt(si/(2*tseed))
  let seedrms = sqrt(si*zsqint)
end
let sigma_ua = sigma*1e6
echo "startup: S_v $&sv V^2/Hz, |Z| $&zoff ohm, S_i $&si A^2/Hz (input-referred $&sicheck A^2/Hz)"
let seedrms_uv = seedrms*1e6
echo "startup: seed current sigma $&sigma_ua uA every 10 ps, expected tank noise $&seedrms_uv uV rms"

* 5. Start-up: bias stepped on at t = 0, seeded by the tank noise alone, 70 ns: the envelope reaches 90 %
* by 13 to 18 ns at the four corners (CI of 2049b16), and the run still judges a start up to the 50 ns limit
* with 20 ns to settle.
let tstop = 70e-9
let final_swing_v = sentinel
let previous_swing = sentinel
let f_vco_ghz = sentinel
let t90 = sentinel
let tend = sentinel
let starts = 0
if sigma gt 0
  alterparam seedsigma = $&sigma
  alterparam tseed = $&tseed
  reset
  * Saving only the tank is set here: a .save line would also leave the .noise run without its output.
  save v(xtop.tp) v(xtop.tn)
  tran 2p $&tstop 0 2p

  let vd = v(xtop.tp) - v(xtop.tn)
  let np = length(time)
  let tend = vecmax(time)
  let ta = time[0,np-2]
  let tb = time[1,np-1]
  let sa = vd[0,np-2]
  let sb = vd[1,np-1]

  * final amplitude: half the peak-to-peak differential tank swing over the last ns and the ns before it
  let w1 = time ge tend - 1n
  let w2 = (time ge tend - 2n) and (time lt tend - 1n)
  let final_swing_v = (vecmax(w1*vd - 10*(1 - w1)) - vecmin(w1*vd + 10*(1 - w1)))/2
  let previous_swing = (vecmax(w2*vd - 10*(1 - w2)) - vecmin(w2*vd + 10*(1 - w2)))/2

  * The seed must reach the tank at its .noise level: rms of vd over 2-6 ns (the bias is still low, the
  * tank's noise has built up) against sqrt(S_i * integral of |Z|^2 df) over the t = 0 AC run.
  * A rising bias only adds gain, so only a seed that is lost fails this. Seen with a 5 ps trrandom step
  * against the 2 ps time step: the run took no time points at the source's steps and an RLC tank's
  * noise read about 16 dB low. The 10 ps step is a whole number of time steps.
  let wn = (ta ge 2n) and (tb le 6n)
  let noiserms = sqrt(mean(wn*(tb - ta)*(sa^2 + sb^2)/2)/mean(wn*(tb - ta)))
  let noise_uv = noiserms*1e6
  echo "startup: tank noise over 2-6 ns $&noise_uv uV rms"

  * frequency from counted rising zero crossings of the tank over the last 4 ns
  let tfrom = tend - 4n
  let nmin = 8
  .include benches/control/frequency.ctl
  if fwin gt 0
    let f_vco_ghz = fwin/1e9
  end

  * Envelope: the running peak of |v(tp) - v(tn)| from t = 0. It first reaches 90 % of the final
  * amplitude where |vd| itself first rises through that level (interpolated between points).
  if final_swing_v gt 0
    let thr = 0.9*final_swing_v
    let ea = abs(sa)
    let eb = abs(sb)
    let up = (ea lt thr) and (eb ge thr)
    let nup = mean(up)*length(up)
    let tup = ta + (thr - ea)*(tb - ta)/(up*(eb - ea) + 1 - up)
    if nup ge 1
      let t90 = vecmin(up*tup + (1 - up)*1)
    end
  end

  * tank record for the start-up plot
  if tankrecord gt 0.5
    set wr_singlescale
    set wr_vecnames
    wrdata tank.txt vd
  end

  * judge: settled (two windows within 2 %), at 3.0-4.8 GHz, at least 0.8 V peak differential
  let starts = 1
  if previous_swing le 0 or final_swing_v le 0
    echo "startup: no tank swing in the last 2 ns"
    let starts = 0
  else
    if abs(final_swing_v/previous_swing - 1) ge 0.02
      echo "startup: not settled, the last two 1 ns windows differ by 2 % or more"
      let starts = 0
    end
  end
  if f_vco_ghz lt 3.0 or f_vco_ghz gt 4.8
    echo "startup: tank frequency $&f_vco_ghz GHz is outside 3.0-4.8 GHz, or fewer than 8 crossings"
    let starts = 0
  end
  if final_swing_v lt 0.8
    echo "startup: final swing $&final_swing_v V is under 0.8 V peak differential"
    let starts = 0
  end
  if t90 le 0
    echo "startup: the envelope never reaches 90 % of the final amplitude"
    let starts = 0
  end
  if noiserms lt 0.4*seedrms
    echo "startup: the noise seed does not reach the tank at its .noise level"
    let starts = 0
  end
  let t90_ns = t90*1e9
  let previous_v = previous_swing
  echo "startup: last ns $&final_swing_v V, the ns before $&previous_v V, envelope at 90 % at $&t90_ns ns"
else
  echo "startup: no noise seed from the .noise run, the transient is not run"
end

let run_ns = tstop*1e9
let t90_ns = run_ns
if starts = 1
  let t90_ns = t90*1e9
else
  echo "startup: the VCO is not shown to start, t90 reads the run length"
end
echo "final_swing_v = $&final_swing_v"
echo "f_vco_ghz = $&f_vco_ghz"
echo "loop_gain = $&loop_gain"
echo "t90_ns = $&t90_ns"
.endc

.end
