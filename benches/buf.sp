* buf: one output buffer from a latch-like source at 2.1 GHz

.param flo=2.1e9 vcm={vdd-0.45} vpk=0.15
.csparam period={1/flo}

* supplies
vdd vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}

* reference current with its source resistance
iref refsupply rref 50u
rrefsource refsupply rref 1meg

* latch-like drive
* A sine at the latch's common mode and hold swing (0.3 V peak differential), each side through
* 600 Ohm of res_high_po for the latch's load (1.41 um wide, 1.4 um long).
vsourcep sourcep 0 sin({vcm} {vpk} {flo} 0 0 0)
vsourcen sourcen 0 sin({vcm} {vpk} {flo} 0 0 180)
xrsourcep sourcep inp 0 sky130_fd_pr__res_high_po w=1.41 l=1.4
xrsourcen sourcen inn 0 sky130_fd_pr__res_high_po w=1.41 l=1.4

* device under test
xbuf vdd 0 inp inn outp outn rref pinqo_buf

* mixer switch gates, 100 fF a side
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

.save v(outp) v(outn) v(xbuf.tail) i(vdd)

.control
set num_threads=1

* run 40 periods on a uniform 1 ps grid, judge the last 20
let tstop = 40*period
tran 1p $&tstop 0 1p
linearize
let first = floor(20*period/1p)
let last = length(time)-1

* window vectors
let vout = (v(outp)-v(outn))[first,last]
let outcm = ((v(outp)+v(outn))/2)[first,last]
let isupply = -i(vdd)[first,last]
let vtail = v(xbuf.tail)[first,last]

* check that the output toggles once a period
let high = vout gt 0
let count = length(high)
let rises = mean(high[1,count-1]*(1-high[0,count-2]))*(count-1)
if rises < 19 or rises > 21
  echo "buf: the output rose $&rises times in 20 periods"
  quit 1
end

* swing as half the peak-to-peak of the differential output
let swing_mv = 1000*(vecmax(vout)-vecmin(vout))/2

* tail current, least tail V_DS and output common mode
let itail_ma = 1000*mean(isupply)
let tail_vds_mv = 1000*vecmin(vtail)
let out_cm_v = mean(outcm)

echo "swing_mv = $&swing_mv"
echo "itail_ma = $&itail_ma"
echo "tail_vds_mv = $&tail_vds_mv"
echo "out_cm_v = $&out_cm_v"
.endc

.end
