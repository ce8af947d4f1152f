* pushing: f_LO and I/Q phase with each supply lowered by 90 mV, band 1 at a fixed VTUNE

* The whole chain as in chain.sp, the divider core extracted, in band 1 at VTUNE 1.12 V (f_LO 2.00 GHz at
* tt; the other corners land where this VTUNE puts them). Five cases: every supply at vdd, then VDD_VCO,
* VDD_DIV and VDD_BUF alone 90 mV lower, then all three. The reference's own supply and the band bits stay
* at vdd. Each case is a kicked run of 24 ns from the tank common mode seen before
* (benches/control/tank_restart.ctl), judged over its last 20 LO periods.

.param band0=1 band1=0 vtune=1.12 cm0=1.1 dvco=0 ddiv=0 dbuf=0

.include cells/pinqo.spice

* supplies, split as at the top level, each lowered by its own step, and the reference's own supply
vddvco vddvco 0 {vdd - dvco}
vdddiv vdddiv 0 {vdd - ddiv}
vddbuf vddbuf 0 {vdd - dbuf}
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

.control
set num_threads=1

* Vectors made during an analysis go with its plot; what the cases keep is made here first.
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
let tmax = 2e-12
let step = 0.09
let cases = 5
let stepvco = vector(5)
let stepdiv = vector(5)
let stepbuf = vector(5)
let stepvco = 0*stepvco
let stepdiv = 0*stepdiv
let stepbuf = 0*stepbuf
let stepvco[1] = step
let stepdiv[2] = step
let stepbuf[3] = step
let stepvco[4] = step
let stepdiv[4] = step
let stepbuf[4] = step
let flocases = vector(5)
let fvcocases = vector(5)
let errcases = vector(5)
let dividescases = vector(5)
let flocases = 0*flocases - 1
let fvcocases = 0*fvcocases - 1
let errcases = 0*errcases
let dividescases = 0*dividescases
let k = 0
while k < cases
  let dv = stepvco[k]
  let dd = stepdiv[k]
  let db = stepbuf[k]
  alterparam dvco = $&dv
  alterparam ddiv = $&dd
  alterparam dbuf = $&db
  let cmguess = cmnow
  .include benches/control/tank_restart.ctl

  let vd = v(xtop.tp) - v(xtop.tn)
  let vi = v(loip) - v(loin)
  let vq = v(loqp) - v(loqn)
  let tend = vecmax(time)

  * tank frequency over the last 10 ns
  let tfrom = tend - 10n
  let nmin = 20
  .include benches/control/frequency.ctl
  let fvco = fwin

  * division, f_LO from I and the I/Q phase from both outputs' rising crossings against the tank
  * phases holds each output's crossing phase in LO radians; Q lags I by the difference.
  let divides = 0
  let flocase = -1
  let errcase = 0
  if fvco > 0
    .include benches/control/tank_phase.ctl
    let tlo = 2/fvco
    let drift = 1
    .include benches/control/division.ctl
    let flocase = flos[0]
    let lag = phases[1] - phases[0]
    let lag = lag - 2*pi*nint(lag/(2*pi))
    let errcase = lag*180/pi - 90
  else
    echo "pushing: case $&k, the tank does not oscillate"
  end
  let flocases[k] = flocase
  let fvcocases[k] = fvco
  let errcases[k] = errcase
  let dividescases[k] = divides
  let floghz = flocase/1e9
  let fvcoghz = fvco/1e9
  echo "pushing: case $&k, supplies lowered by VCO $&dv DIV $&dd BUF $&db V: f_VCO $&fvcoghz GHz, f_LO $&floghz GHz, I/Q error $&errcase deg, divides $&divides"

  * the record of the case at nominal supply for meas/iq_phase.tcl
  if k = 0
    set wr_singlescale
    set wr_vecnames
    wrdata iq.txt vi vq
  end
  destroy all
  let k = k + 1
end

* pushing of f_LO in MHz/V and the change of I/Q phase, each case against the nominal one
let divides_all = vecmin(dividescases)
if divides_all lt 1
  echo "pushing: a case does not divide, its figures read as failing"
end
let f_lo_nominal_ghz = flocases[0]/1e9
let f_vco_nominal_ghz = fvcocases[0]/1e9
let iq_err_nominal_deg = errcases[0]
let push = (flocases - flocases[0])/(-step)/1e6
let pushvco = (fvcocases - fvcocases[0])/(-step)/1e6
let dphase = errcases - errcases[0]
let push_vco_mhz_per_v = push[1]
let push_div_mhz_per_v = push[2]
let push_buf_mhz_per_v = push[3]
let push_all_mhz_per_v = push[4]
let push_fvco_all_mhz_per_v = pushvco[4]
let dphase_vco_deg = dphase[1]
let dphase_div_deg = dphase[2]
let dphase_buf_deg = dphase[3]
let dphase_all_deg = dphase[4]
echo "f_lo_nominal_ghz = $&f_lo_nominal_ghz"
echo "f_vco_nominal_ghz = $&f_vco_nominal_ghz"
echo "iq_err_nominal_deg = $&iq_err_nominal_deg"
echo "push_vco_mhz_per_v = $&push_vco_mhz_per_v"
echo "push_div_mhz_per_v = $&push_div_mhz_per_v"
echo "push_buf_mhz_per_v = $&push_buf_mhz_per_v"
echo "push_all_mhz_per_v = $&push_all_mhz_per_v"
echo "push_fvco_all_mhz_per_v = $&push_fvco_all_mhz_per_v"
echo "dphase_vco_deg = $&dphase_vco_deg"
echo "dphase_div_deg = $&dphase_div_deg"
echo "dphase_buf_deg = $&dphase_buf_deg"
echo "dphase_all_deg = $&dphase_all_deg"
echo "divides_all = $&divides_all"
.endc

.end
