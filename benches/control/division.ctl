* division: lock test of I and Q over the last 20 LO periods
*
* In (vectors of the current plot, set before the include):
*   vi, vq      I and Q, differential (V)
*   refcycles   the input's phase in input cycles at every time point: the generator's phase with its
*               step, or the tank's phase from tank_phase.ctl
*   tlo         the LO period (s); the window is the last 20 LO periods
*   drift       1 to judge also the drift of the output phase between the window's two halves, else 0
* Out: divides (1 or 0); verdicts, 1 or 0 for I and Q, or -1 where a signal could not be judged; for I
* and Q in turn ratios, flos (Hz), swings (V), spreads and drifts (input cycles), phases (LO radians
* against the input); the window as vwin (1 at its np time points) and inwin (1 on its intervals, ta to tb).
* Every vector that the fragment makes replaces a deck's vector of the same name, even one made before the
* first analysis; so a deck names none of its own as the fragment's vectors are named.
*
* A signal divides when it crosses zero rising 19 to 21 times in the window, 2 input cycles apart within
* 0.5 %, every crossing within 0.05 input cycles of one phase of the input, with 100 mV or more.
* Each crossing is judged against the input's phase at its own time, so a divider follows a step of that
* phase and a free-running divider shows it. Where the input has no step (the tank), the drift test holds
* the mean phase of the second half within 0.005 input cycles of the first half's; the halves' centres are
* 20 input cycles apart, so it rejects a free-running output more than 0.025 % from half the input
* frequency, and cannot tell a closer one from a divider.

* failing sentinel, and the inputs checked
let divides = 0
let verdicts = vector(2)
let verdicts = 0*verdicts - 1
let inputs = 0
let inputs = (length(refcycles) eq length(time)) and (length(vi) eq length(time)) and (length(vq) eq length(time))
let inputs = inputs and (length(tlo) eq 1) and (length(drift) eq 1)
if inputs = 0
  echo "division: an input is missing, nothing judged"
end
let np = length(time)
let ta = time[0,np-2]
let tb = time[1,np-1]
let ra = refcycles[0,np-2]
let rb = refcycles[1,np-1]
let tw = vecmax(time) - 20*tlo
let tmid = vecmax(time) - 10*tlo
let inwin = ta ge tw
let vwin = time ge tw
let late = ta ge tmid
let twopi = 2*pi
let ratios = vector(2)
let flos = vector(2)
let swings = vector(2)
let spreads = vector(2)
let drifts = vector(2)
let phases = vector(2)
let index = 0
foreach signal vi vq
  let ok = -1
  let sig = $signal
  let sa = sig[0,np-2]
  let sb = sig[1,np-1]
  let rise = inwin and (sa lt 0) and (sb ge 0)
  let count = mean(rise)*length(rise)
  let tcross = ta - sa*(tb-ta)/(rise*(sb-sa) + 1 - rise)

  * input phase at each crossing
  let cycles = ra - sa*(rb-ra)/(rise*(sb-sa) + 1 - rise)
  let center = ph(mean(rise*cos(twopi*cycles)) + j(mean(rise*sin(twopi*cycles))))/twopi
  let offset = cycles - center
  let offset = offset - nint(offset)
  let spread = vecmax(rise*offset) - vecmin(rise*offset)

  * input cycles per output cycle, and the output frequency
  let tfirst = vecmin(rise*tcross + 1 - rise)
  let tlast = vecmax(rise*tcross)
  let cfirst = vecmin(rise*cycles + (1 - rise)*(vecmax(refcycles) + 1))
  let clast = vecmax(rise*cycles + (1 - rise)*(vecmin(refcycles) - 1))
  let ratio = (clast - cfirst)/max(count - 1, 1)
  let fout = max(count - 1, 0)/max(tlast - tfirst, 1e-15)
  let swing = (vecmax(vwin*sig - 10*(1 - vwin)) - vecmin(vwin*sig + 10*(1 - vwin)))/2

  * mean phase of the second half against the first half
  let early = rise*(1 - late)
  let later = rise*late
  let shift = ph(mean(later*cos(twopi*offset)) + j(mean(later*sin(twopi*offset))))
  let shift = shift - ph(mean(early*cos(twopi*offset)) + j(mean(early*sin(twopi*offset))))
  let shift = shift/twopi
  let shift = shift - nint(shift)

  echo "division: $signal crossings $&count spread $&spread drift $&shift ratio $&ratio swing $&swing V"
  let ok = (count ge 19) and (count le 21) and (spread lt 0.05) and (abs(ratio - 2) lt 0.01) and (swing ge 0.1)
  let ok = ok and ((drift lt 0.5) or (abs(shift) lt 0.005))
  let ok = ok - (1 + ok)*(inputs eq 0)
  let verdicts[index] = ok
  let ratios[index] = ratio
  let flos[index] = fout
  let swings[index] = swing
  let spreads[index] = spread
  let drifts[index] = shift
  let phases[index] = ph(mean(rise*cos(pi*cycles)) + j(mean(rise*sin(pi*cycles))))
  let index = index + 1
end
let divides = vecmin(verdicts) gt 0.5
