* test_division: the division, tank phase and frequency fragments against signals with known answers

* Signals made by behavioural sources, each a known function of the input's phase ref(t) = fin*t + step(t).
* fin is 4 GHz, the run 14 ns, the window its last 10 ns; step is the generator's quarter-cycle phase step.
.param fin=4e9 stepcycles=0.25 stepstart={4n + 10/fin} steplength={20/fin}
bgenstep genstep 0 v = {stepcycles}*(0.5 - 0.5*cos({pi}*min(max((time - {stepstart})/{steplength}, 0), 1)))
rgenstep genstep 0 1k

* I and Q of a divider that follows the input 100 ps late, Q a quarter LO cycle behind I
blocki locki 0 v = 0.3*sin({pi}*({fin}*(time - 100p) + v(genstep)) - 2*{pi}*0.1)
blockq lockq 0 v = 0.3*sin({pi}*({fin}*(time - 100p) + v(genstep)) - 2*{pi}*0.35)
* a free-running output at exactly half the input frequency, blind to the step
bfree free 0 v = 0.3*sin({pi}*{fin}*time)
* a free-running output 0.66 % above half the input frequency, whose drift makes up the step in the ratio
bslip slip 0 v = 0.3*sin({pi}*{fin}*1.00662*time)
* a third and the whole of the input's phase, and a 40 mV output
bthird third 0 v = 0.3*sin(2*{pi}*({fin}*time + v(genstep))/3)
bwhole whole 0 v = 0.3*sin(2*{pi}*({fin}*time + v(genstep)))
bsmall small 0 v = 0.04*sin({pi}*({fin}*time + v(genstep)))
* half the input frequency 0.1 % and 0.02 % and 0.03 % high, and a flat output
bfast fast 0 v = 0.3*sin({pi}*{fin}*1.001*time)
bnear near 0 v = 0.3*sin({pi}*{fin}*1.0002*time)
bedge edge 0 v = 0.3*sin({pi}*{fin}*1.0003*time)
vflat flat 0 0
* a tank at 4 GHz with its third harmonic
btank tank 0 v = sin(2*{pi}*{fin}*time + 0.3) + 0.1*sin(6*{pi}*{fin}*time)
* 3 GHz up to 7 ns, then 4 GHz, with no phase step between them
bchirp chirp 0 v = sin(2*{pi}*(3e9*min(time, 7n) + 4e9*max(time - 7n, 0)))
.save all

.control
set num_threads=1
let cases = 0
let misses = 0
let fin = 4e9
let expect = 0
let got = 0
tran 1p 14n 0 1p
let tlo = 2/fin
let withstep = fin*time + v(genstep)
let nostep = fin*time

* case macro: set vi, vq, refcycles, drift and expect, then include the test and compare
* 1 locked I and Q follow the step
let vi = v(locki)
let vq = v(lockq)
let refcycles = withstep
let drift = 0
let expect = 1
.include benches/control/division.ctl
let cases = cases + 1
if divides ne expect
  let misses = misses + 1
  echo "test_division: locked I and Q read $&divides"
end

* 2 Q lags I by 90 degrees; with Q's sign swapped it leads by 90
let lag = 360*(phases[1] - phases[0])/(2*pi)
let lag = lag - 360*nint(lag/360)
let cases = cases + 1
if abs(lag - 90) > 0.5
  let misses = misses + 1
  echo "test_division: Q lags I by $&lag degrees, not 90"
end
let vq = -v(lockq)
.include benches/control/division.ctl
let lag = 360*(phases[1] - phases[0])/(2*pi)
let lag = lag - 360*nint(lag/360)
let cases = cases + 1
if abs(lag + 90) > 0.5
  let misses = misses + 1
  echo "test_division: swapped Q lags I by $&lag degrees, not -90"
end

* 3 ratio of the locked pair, in input cycles, through the step
let cases = cases + 1
let ratio = ratios[0]
if abs(ratio - 2) > 1e-4
  let misses = misses + 1
  echo "test_division: locked ratio $&ratio, not 2"
end

* 4 a free runner at exactly fin/2 misses the step
let vi = v(free)
let vq = v(free)
.include benches/control/division.ctl
let cases = cases + 1
let spread = spreads[0]
if divides ne 0 or spread < 0.2
  let misses = misses + 1
  echo "test_division: free runner at fin/2 reads $&divides, spread $&spread"
end

* 4b a free runner whose ratio reads 2 through the step still misses it
let vi = v(slip)
let vq = v(slip)
.include benches/control/division.ctl
let cases = cases + 1
let ratio = ratios[0]
let spread = spreads[0]
if divides ne 0 or abs(ratio - 2) > 0.002 or spread < 0.1
  let misses = misses + 1
  echo "test_division: free runner 0.66 % high reads $&divides, ratio $&ratio, spread $&spread"
end

* 5 a third, the whole input and a small output do not divide by two
foreach shape third whole small flat
  let vi = v($shape)
  let vq = v(lockq)
  .include benches/control/division.ctl
  let cases = cases + 1
  if divides ne 0
    let misses = misses + 1
    echo "test_division: $shape as I reads dividing"
  end
  let vi = v(locki)
  let vq = v($shape)
  .include benches/control/division.ctl
  let cases = cases + 1
  if divides ne 0
    let misses = misses + 1
    echo "test_division: $shape as Q reads dividing"
  end
end

* 6 drift test, no step: 0.1 % off passes the spread and fails the drift, 0.03 % fails, 0.02 % passes
let refcycles = nostep
let vi = v(free)
let vq = v(free)
let drift = 1
.include benches/control/division.ctl
let cases = cases + 1
let flo = flos[1]
if divides ne 1 or abs(flo/2e9 - 1) > 1e-4
  let misses = misses + 1
  echo "test_division: exact fin/2 without a step reads $&divides with the drift test, f_LO $&flo"
end
let vi = v(fast)
let vq = v(fast)
let drift = 0
.include benches/control/division.ctl
let cases = cases + 1
if divides ne 1
  let misses = misses + 1
  echo "test_division: 0.1 % off reads $&divides without the drift test, expected 1"
end
let drift = 1
.include benches/control/division.ctl
let cases = cases + 1
let shift = drifts[0]
if divides ne 0 or abs(shift + 0.02) > 0.002
  let misses = misses + 1
  echo "test_division: 0.1 % off reads $&divides, drift $&shift (expected -0.02)"
end
let vi = v(edge)
let vq = v(edge)
.include benches/control/division.ctl
let cases = cases + 1
if divides ne 0
  let misses = misses + 1
  echo "test_division: 0.03 % off reads dividing"
end
let vi = v(near)
let vq = v(near)
.include benches/control/division.ctl
let cases = cases + 1
if divides ne 1
  let misses = misses + 1
  echo "test_division: 0.02 % off reads $&divides, expected 1 (below the drift test's reach)"
end

* 7 missing input: no reference phase, no verdict
unlet refcycles
let vi = v(locki)
let vq = v(lockq)
.include benches/control/division.ctl
let cases = cases + 1
if divides ne 0 or vecmax(verdicts) > -0.5
  let misses = misses + 1
  echo "test_division: no reference phase reads $&divides"
end

* 8 tank phase: the tank's own phase against its known phase over the window
* The third harmonic delays each crossing by the same 0.0104 cycles, so the phase error must be constant
* within 0.002 cycles and near -0.0104.
let vd = v(tank)
.include benches/control/tank_phase.ctl
let window = time ge 4n
let error = refcycles - fin*time - 0.3/(2*pi)
let error = error - nint(error)
let high = vecmax(window*error - 10*(1 - window))
let low = vecmin(window*error + 10*(1 - window))
let cases = cases + 1
if high - low > 0.002 or abs(low + 0.0104) > 0.002 or tankcrossings < 55
  let misses = misses + 1
  echo "test_division: tank phase error from $&low to $&high cycles, $&tankcrossings crossings"
end
* and a dead tank gives a phase that no division test passes
let vd = v(flat)
.include benches/control/tank_phase.ctl
let vi = v(locki)
let vq = v(lockq)
let drift = 1
.include benches/control/division.ctl
let cases = cases + 1
if divides ne 0
  let misses = misses + 1
  echo "test_division: a dead tank reads dividing"
end

* 9 frequency from rising crossings in a window: the tank at 4 GHz (its harmonic moves no crossing's
* spacing), an output 0.1 % above half of it, the chirp after its change and over both halves, a flat
* signal, too few crossings, and a signal of the wrong length
let vd = v(tank)
let tfrom = 4n
let nmin = 10
.include benches/control/frequency.ctl
let cases = cases + 1
if abs(fwin/4e9 - 1) > 1e-5
  let misses = misses + 1
  echo "test_division: the 4 GHz tank reads $&fwin Hz"
end
let vd = v(fast)
.include benches/control/frequency.ctl
let cases = cases + 1
if abs(fwin/2.002e9 - 1) > 1e-5
  let misses = misses + 1
  echo "test_division: 2.002 GHz reads $&fwin Hz"
end
let vd = v(chirp)
let tfrom = 8n
.include benches/control/frequency.ctl
let cases = cases + 1
if abs(fwin/4e9 - 1) > 1e-4
  let misses = misses + 1
  echo "test_division: the chirp from 8 ns reads $&fwin Hz, not 4 GHz"
end
let tfrom = 1n
.include benches/control/frequency.ctl
let cases = cases + 1
if fwin < 3.3e9 or fwin > 3.7e9
  let misses = misses + 1
  echo "test_division: the chirp from 1 ns reads $&fwin Hz, not between 3.3 and 3.7 GHz"
end
let vd = v(flat)
let tfrom = 4n
.include benches/control/frequency.ctl
let cases = cases + 1
if fwin ne -1
  let misses = misses + 1
  echo "test_division: a flat signal reads $&fwin Hz"
end
let vd = v(tank)
let tfrom = 13n
.include benches/control/frequency.ctl
let cases = cases + 1
if fwin ne -1 or count < 3
  let misses = misses + 1
  echo "test_division: $&count crossings against 10 asked read $&fwin Hz"
end
let vd = vector(10)
let tfrom = 4n
.include benches/control/frequency.ctl
let cases = cases + 1
if fwin ne -1
  let misses = misses + 1
  echo "test_division: a signal of the wrong length reads $&fwin Hz"
end

if misses = 0
  echo "test_division: all $&cases cases as expected"
else
  echo "test_division: $&misses of $&cases cases missed"
end
.endc

.end
