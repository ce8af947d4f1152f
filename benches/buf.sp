* buf: one output buffer driven as by the divider at 2.1 GHz

.param flo=2.1e9 vcmdrop=0.384 vpk=0.255 tedge=126p
.csparam period={1/flo}

* supplies
vdd vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}

* reference current with its source resistance
iref refsupply rref 50u
rrefsource refsupply rref 1meg

* divider-like drive
* The divider's outputs as the drive bench shows them at tt (a copy of benches/drive.sp writing v(ip) and
* v(in), signoff sim at tt on the extracted core and buffers of commit 7ac395b, 2026-12-25, over the judged
* window): common mode 1.416 V, which is VDD - 0.384 V; 279 mV peak differential; differential edges of
* 126 ps from 10 to 90 %; period 473 ps in that window, whose phase step shortens it, against 476 ps at
* 2.1 GHz. The common mode there also ripples by 0.14 V peak to peak at twice the frequency, which the
* trapezoids below leave out.
* Each side is a trapezoid of that common mode, period and edge time (ramps of 126/0.8 ps), fed through
* the latch's own load resistor, res_high_po 5.73 x 14 um as in cells/pinqo_latch.spice. That resistor
* and the buffer's input capacitance take part of the swing at 2.1 GHz, so the trapezoids swing 510 mV
* peak differential, which gives the divider's 279 mV at the buffer's inputs (279.7 mV at tt, extracted
* buffer); the inputs' edges then read about 148 ps, slower than the divider's, which only lowers the swing.
* The deck prints the swing and edge time at the buffer's inputs (in_mv, in_edge_ps) and the swing at its
* gates (gate_mv).
.param ramp={tedge/0.8} width={0.5/flo - tedge/0.8}
vsourcep sourcep 0 pulse({vdd-vcmdrop-vpk} {vdd-vcmdrop+vpk} 0 {ramp} {ramp} {width} {1/flo})
vsourcen sourcen 0 pulse({vdd-vcmdrop+vpk} {vdd-vcmdrop-vpk} 0 {ramp} {ramp} {width} {1/flo})
xrsourcep sourcep inp 0 sky130_fd_pr__res_high_po w=5.73 l=14
xrsourcen sourcen inn 0 sky130_fd_pr__res_high_po w=5.73 l=14

* start of the coupling capacitors
* A first run of 20 periods starts the gates at the buffer's own bias vcm plus the coupling ratio
* (gate swing over input swing, taken as 0.9) times half the source's initial differential, so that
* the gate nodes hold little differential charge, and the other nodes at the operating point. Started
* at the full differential instead, the gates hold the charge of their own capacitance, which decays
* with 3.4 ns and more through the judged window. The final run starts the gates, inputs, outputs,
* tail and vcm where the first one ended, a whole number of periods on. Begun from the ratio alone,
* the gates kept a mean differential of -5 mV three periods in and -1.1 to -0.2 mV through the judged
* window; begun from the first run's end, 0.9 mV in the first period and 0.23 to 0.11 mV through the
* judged window (extracted buffer at ss_hot, a copy of this deck that writes each period's mean gate
* differential, doc/design-notes.md).
.param vcmic=1.28 couple=0.9
.param gpic={vcmic-couple*vpk} gnic={vcmic+couple*vpk} inpic={vdd-vcmdrop-vpk} innic={vdd-vcmdrop+vpk}
.param outpic=1.5 outnic=1.5 tailic=0.5 vcmnic=1.28
.ic v(xbuf.gp)={gpic} v(xbuf.gn)={gnic} v(inp)={inpic} v(inn)={innic}
.ic v(outp)={outpic} v(outn)={outnic} v(xbuf.tail)={tailic} v(xbuf.vcm)={vcmnic}

* device under test
xbuf vdd 0 inp inn outp outn rref pinqo_buf

* mixer switch gates, 100 fF a side
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

.save v(outp) v(outn) v(inp) v(inn) v(sourcep) v(sourcen) i(vdd) v(xbuf.gp) v(xbuf.gn) v(xbuf.vcm) v(xbuf.tail)

.control
set num_threads=1

* bias of the gates, outputs and tail from an operating point, which takes no .ic
op
let vcmop = v(xbuf.vcm)
echo "vcm_v = $&vcmop"
alterparam vcmic = $&vcmop
alterparam vcmnic = $&vcmop
let outop = v(outp)
alterparam outpic = $&outop
let outop = v(outn)
alterparam outnic = $&outop
let tailop = v(xbuf.tail)
alterparam tailic = $&tailop
reset

* first run of 20 periods: the coupling ratio over its last 10, for the record, and every start
* node at its end
let tfirst = 20*period
tran 1p $&tfirst 0 1p
linearize
let from = floor(10*period/1p)
let last = length(time)-1
let gates = (v(xbuf.gp)-v(xbuf.gn))[from,last]
let inputs = (v(inp)-v(inn))[from,last]
let ratio = (vecmax(gates)-vecmin(gates))/(vecmax(inputs)-vecmin(inputs))
echo "couple = $&ratio"
let node_end = v(xbuf.gp)[last]
alterparam gpic = $&node_end
let node_end = v(xbuf.gn)[last]
alterparam gnic = $&node_end
let node_end = v(inp)[last]
alterparam inpic = $&node_end
let node_end = v(inn)[last]
alterparam innic = $&node_end
let node_end = v(outp)[last]
alterparam outpic = $&node_end
let node_end = v(outn)[last]
alterparam outnic = $&node_end
let node_end = v(xbuf.tail)[last]
alterparam tailic = $&node_end
let node_end = v(xbuf.vcm)[last]
alterparam vcmnic = $&node_end
reset

* run 40 periods on a uniform 1 ps grid, judge the last 20
let tstop = 40*period
tran 1p $&tstop 0 1p
linearize
let first = floor(20*period/1p)
let last = length(time)-1

* window vectors
let vout = (v(outp)-v(outn))[first,last]
let vsource = (v(sourcep)-v(sourcen))[first,last]
let vinput = (v(inp)-v(inn))[first,last]
let vgate = (v(xbuf.gp)-v(xbuf.gn))[first,last]
let outcm = ((v(outp)+v(outn))/2)[first,last]
let isupply = -i(vdd)[first,last]

* rising and falling zero crossings of the output and of the source in the window
let count = length(vout)
let high = vout gt 0
let out_rises = mean(high[1,count-1]*(1-high[0,count-2]))*(count-1)
let out_falls = mean(high[0,count-2]*(1-high[1,count-1]))*(count-1)
let high = vsource gt 0
let source_rises = mean(high[1,count-1]*(1-high[0,count-2]))*(count-1)
let source_falls = mean(high[0,count-2]*(1-high[1,count-1]))*(count-1)
echo "buf: output rises $&out_rises, falls $&out_falls; source rises $&source_rises, falls $&source_falls"

* tail current, output common mode, the swing at the buffer's inputs and gates, for the record
let itail_ma = 1000*mean(isupply)
let out_cm_v = mean(outcm)
let in_mv = 1000*(vecmax(vinput)-vecmin(vinput))/2
let gate_mv = 1000*(vecmax(vgate)-vecmin(vgate))/2
let gate_offset_mv = 1000*(vecmax(vgate)+vecmin(vgate))/2
let level_low = vecmin(vinput) + 0.1*(vecmax(vinput)-vecmin(vinput))
let level_high = vecmin(vinput) + 0.9*(vecmax(vinput)-vecmin(vinput))
let in_rise = -1
let in_fall = -1
let vindiff = v(inp)-v(inn)
meas tran in_rise trig vindiff val=$&level_low rise=30 targ vindiff val=$&level_high rise=30
meas tran in_fall trig vindiff val=$&level_high fall=30 targ vindiff val=$&level_low fall=30
let in_edge_ps = 1e12*(in_rise + in_fall)/2
echo "itail_ma = $&itail_ma"
echo "out_cm_v = $&out_cm_v"
echo "in_mv = $&in_mv"
echo "gate_mv = $&gate_mv"
echo "gate_offset_mv = $&gate_offset_mv"
if in_rise gt 0 and in_fall gt 0
  echo "in_edge_ps = $&in_edge_ps"
end

* swing as half the peak-to-peak of the differential output, only when it toggles once a period
if out_rises eq source_rises and out_falls eq source_falls and out_rises ge 19
  let swing_mv = 1000*(vecmax(vout)-vecmin(vout))/2
  echo "swing_mv = $&swing_mv"
else
  echo "buf: the output does not toggle once a period over the judged window, so no swing_mv is printed"
end
.endc

.end
