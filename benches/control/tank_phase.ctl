* tank phase: the tank's own phase at every time point
*
* In: vd, the tank's differential voltage in the current plot (V).
* Out: refcycles, the tank's phase in cycles at every time point, linear in time between its rising zero
* crossings and carried on at the first and last period outside them; tankcrossings, how many rising
* crossings the plot holds. With fewer than two crossings refcycles is zero throughout, which no division
* test passes.

let refcycles = 0*time
let np = length(time)
let ta = time[0,np-2]
let tb = time[1,np-1]
let sa = vd[0,np-2]
let sb = vd[1,np-1]
let rise = (sa lt 0) and (sb ge 0)
let tankcrossings = nint(mean(rise)*length(rise))
let tcross = ta - sa*(tb-ta)/(rise*(sb-sa) + 1 - rise)

* crossings in turn, each found as the earliest one after the last
let beyond = 2*vecmax(time) + 1
let pending = rise*tcross + (1 - rise)*beyond
let tprev = vecmin(pending)
let crossing = 0
while crossing < tankcrossings - 1
  let pending = pending + (pending le tprev)*beyond
  let tnext = vecmin(pending)
  let span = (time lt tnext)*((time ge tprev) or (crossing eq 0))
  let span = span + (time ge tnext)*(crossing ge tankcrossings - 2)
  let refcycles = refcycles + span*(crossing + (time - tprev)/(tnext - tprev))
  let tprev = tnext
  let crossing = crossing + 1
end
