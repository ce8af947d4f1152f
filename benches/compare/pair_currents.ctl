* pair currents: hold and sample pair currents of the divider's two latches
*
* In: the current plot of a run at the divider's dividing state, with refcycles, divides, ra, rb, ta, tb and
* np from benches/control/division.ctl, and the drain currents of the devices xmsp, xmsn, xmhp and xmhn of
* xdiv.xmaster and xdiv.xslave saved. Out: sample_ua and hold_ua, one latch's sample and hold pair
* currents averaged over the last 8 whole input cycles (so that each latch's sample and hold phases weigh
* alike), and hold_sample, their ratio, printed only when the divider divides; width, the intervals'
* weights over those cycles, for the deck's own averages.

* the last 8 whole input cycles, after the phase step
let clast = floor(vecmax(refcycles))
let whole = (ra ge clast - 8) and (rb le clast)
let width = whole*(tb - ta)
let periods = vecmax(whole*rb) - vecmin(whole*ra + (1 - whole)*clast)
echo "pair currents: averaged over $&periods input cycles"

* drain currents of both latches' pairs
let isample = @m.xdiv.xmaster.xmsp.msky130_fd_pr__nfet_01v8[id] + @m.xdiv.xmaster.xmsn.msky130_fd_pr__nfet_01v8[id]
let isample = isample + @m.xdiv.xslave.xmsp.msky130_fd_pr__nfet_01v8[id] + @m.xdiv.xslave.xmsn.msky130_fd_pr__nfet_01v8[id]
let ihold = @m.xdiv.xmaster.xmhp.msky130_fd_pr__nfet_01v8[id] + @m.xdiv.xmaster.xmhn.msky130_fd_pr__nfet_01v8[id]
let ihold = ihold + @m.xdiv.xslave.xmhp.msky130_fd_pr__nfet_01v8[id] + @m.xdiv.xslave.xmhn.msky130_fd_pr__nfet_01v8[id]

* averages for one latch
let sample_ua = 0.5e6*mean(width*(isample[0,np-2] + isample[1,np-1])/2)/mean(width)
let hold_ua = 0.5e6*mean(width*(ihold[0,np-2] + ihold[1,np-1])/2)/mean(width)
let hold_sample = hold_ua/sample_ua
if divides > 0.5
  echo "sample_ua = $&sample_ua"
  echo "hold_ua = $&hold_ua"
  echo "hold_sample = $&hold_sample"
else
  echo "pair currents: the divider does not divide, no pair current is printed"
end
