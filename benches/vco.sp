* vco: VCO block bench, band edges, swing and headroom

.param band0=0 band1=0 vtune=0.2 cm0=1.1

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias 100u
rref vdd ibias 1meg

* band bits and tuning voltage
vb0 b0 0 {band0*vdd}
vb1 b1 0 {band1*vdd}
vtune vt_src 0 {vtune}
rtune vt_src vtune 1k

* device under test
xbias vdd 0 ibias rvco rdiv rbufi rbufq pinqo_bias
xvco vdd 0 vtune b1 b0 rvco tp tn pinqo_vco
xind tp tn pinqo_ind

* divider input stand-in
* 0.4 pF coupling into 20 um of clock-pair gates held at 1.0 V through 10 kOhm
vck vck 0 1.0
xdcp tp ckp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xdcn tn ckn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xdrp ckp vck 0 sky130_fd_pr__res_high_po w=0.69 l=21
xdrn ckn vck 0 sky130_fd_pr__res_high_po w=0.69 l=21
xdgp 0 ckp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xdgn 0 ckn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* other reference loads
xldiv rdiv rdiv 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlbufi rbufi rbufi 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlbufq rbufq rbufq 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* start-up kick on the tank at cm0
* Each case starts from the common mode of the case before it on the same side of the band
* (benches/control/tank_restart.ctl).
.ic v(tp)={cm0+0.025} v(tn)={cm0-0.025}

.save v(tp) v(tn) v(xvco.tail) v(xvco.vgate)

.control
set num_threads=1
* made before the first analysis, so that no plot takes them away
set tankp = tp
set tankn = tn
let cmside = vector(2)
let cmside = 0*cmside + 1.1
let cmnow = 1.1
let cmguess = 1.1
let attempt = 0
let tstop = 30n
let tcm = 22n
let tmax = 2e-12
let k = 0
while k < 4
  let b1 = floor(k/2)
  let b0 = k - 2*b1
  set band = "$&k"
  let j = 0
  while j < 2
    if j = 0
      set edge = "high"
      let vt = 0.2
    else
      set edge = "low"
      let vt = 1.6
    end
    let cmguess = cmside[j]
    .include benches/control/tank_restart.ctl
    let cmside[j] = cmnow
    let vd = v(tp) - v(tn)
    let vcm = (v(tp) + v(tn))/2

    * frequency over ten periods of the last 5 ns
    let t1 = -1
    let t2 = -1
    meas tran t1 when vd=0 rise=1 from=25n > /dev/null
    meas tran t2 when vd=0 rise=11 from=25n > /dev/null
    let f = 0
    if t1 > 0 & t2 > t1
      let f = 10/(t2 - t1)/1e9
    end

    * swing, tail and common mode over the last 2 ns
    let vmax = 0
    let vmin = 0
    let vtail = -1
    let cm = -1
    meas tran vmax max vd from=28n to=30n > /dev/null
    meas tran vmin min vd from=28n to=30n > /dev/null
    meas tran vtail avg v(xvco.tail) from=28n to=30n > /dev/null
    meas tran cm avg vcm from=28n to=30n > /dev/null
    let swing = (vmax - vmin)/2
    echo "f_b{$band}_{$edge}_ghz = $&f"
    echo "swing_b{$band}_{$edge}_v = $&swing"
    echo "vds_tail_b{$band}_{$edge}_v = $&vtail"
    echo "cm_b{$band}_{$edge}_v = $&cm"
    destroy all
    let j = j + 1
  end
  let k = k + 1
end
.endc

.end
