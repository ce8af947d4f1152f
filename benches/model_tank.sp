* model tank: the loaded VCO and the LO outputs at a list of band and VTUNE points

* benches/model.tcl writes this deck into its run folder with the words in braces of at-signs replaced:
* the sign-off's header and netlist, the project's root, the points (band code 2*B1 + B0 and VTUNE, in
* the order run), the point whose I and Q are written out, and the record's file name.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/pinqo.spice

.param band0=0 band1=0 vtune=0.2 cm0=1.1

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

* start-up kick on the tank at cm0, defined start of both latches
.ic v(xtop.tp)={cm0+0.025} v(xtop.tn)={cm0-0.025}
.ic v(xtop.ip)={vdd-0.1} v(xtop.in)={vdd-0.4} v(xtop.qp)={vdd-0.1} v(xtop.qn)={vdd-0.4}
* the buffers' gates start with the coupling's share of the latch kick, so that the coupling capacitors hold
* no differential charge to decay through the judged window
.ic v(xtop.xbufi.gp)={0.712*vdd+0.13} v(xtop.xbufi.gn)={0.712*vdd-0.13} v(xtop.xbufq.gp)={0.712*vdd+0.13} v(xtop.xbufq.gn)={0.712*vdd-0.13}

.save v(xtop.tp) v(xtop.tn) v(loip) v(loin) v(loqp) v(loqn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* points, and what the runs keep, made before the first analysis
compose pointband values @BANDS@
compose pointvtune values @VTUNES@
let recordpoint = @RECORD@
let points = length(pointband)
let cmband = vector(4)
let cmband = 0*cmband + 1.1
let cmnow = 1.1
let cmguess = 1.1
let attempt = 0
set tankp = xtop.tp
set tankn = xtop.tn

* Each point runs 16 ns from the common mode of the band's point before it; the frequencies and swings
* come from the last 10 ns, the 20 LO periods that the division test judges.
let tstop = 16n
let tcm = 6n
* 4 ps steps at most (benches/control/tank_restart.ctl)
let tmax = 4e-12
let point = 0
while point < points
  let code = pointband[point]
  let b1 = floor(code/2)
  let b0 = code - 2*b1
  let vt = pointvtune[point]
  let cmguess = cmband[code]
  .include @ROOT@/benches/control/tank_restart.ctl
  let cmband[code] = cmnow

  let vd = v(xtop.tp) - v(xtop.tn)
  let vi = v(loip) - v(loin)
  let vq = v(loqp) - v(loqn)
  let tend = vecmax(time)

  * VCO frequency from the tank's rising crossings over the last 10 ns
  let tfrom = tend - 10n
  let nmin = 10
  .include @ROOT@/benches/control/frequency.ctl
  let fvco = fwin

  * division against the tank's phase, LO frequency and swings
  let divides = 0
  let flo = -1
  let swingi = 0
  let swingq = 0
  if fvco > 0
    .include @ROOT@/benches/control/tank_phase.ctl
    let tlo = 2/fvco
    let drift = 1
    .include @ROOT@/benches/control/division.ctl
    let flo = flos[0]
    let swingi = swings[0]
    let swingq = swings[1]
  end
  echo "model point $&point band $&code vtune $&vt fvco $&fvco flo $&flo swing_i $&swingi swing_q $&swingq divides $&divides cm $&cmnow"

  * I and Q of one point for the phase measurement
  if point = recordpoint
    wrdata @RECORDFILE@ vi vq
  end
  destroy all
  let point = point + 1
end
echo "model points done $&points"
.endc

.end
