* frequency: a signal's frequency from its rising zero crossings in a window
*
* In (vectors of the current plot): vd, the signal (V); tfrom, the window's start (s): a crossing counts
* when its interval begins at or after it, up to the plot's end; nmin, the fewest crossings that give a
* frequency.
* Out: count, the crossings in the window; fwin, (count - 1) periods over the time from the first crossing
* to the last (Hz), or -1 with fewer than nmin crossings or a vd that is not the plot's length. Also np, ta,
* tb (each interval's ends), sa, sb (vd at them), rise (1 on the counted intervals), tcross, tfirst and
* tlast, which replace a deck's vectors of those names.

let fwin = -1
let count = 0
let np = length(time)
let ta = time[0,np-2]
let tb = time[1,np-1]
if length(vd) eq np
  let sa = vd[0,np-2]
  let sb = vd[1,np-1]
  let rise = (ta ge tfrom) and (sa lt 0) and (sb ge 0)
  let count = mean(rise)*length(rise)
  let tcross = ta - sa*(tb - ta)/(rise*(sb - sa) + 1 - rise)
  let tfirst = vecmin(rise*tcross + 1 - rise)
  let tlast = vecmax(rise*tcross)
  if count >= nmin and count >= 2
    let fwin = (count - 1)/(tlast - tfirst)
  end
end
