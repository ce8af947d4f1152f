* tank restart: a kicked run from the common mode seen before
*
* In (vectors): b1 and b0, the band bits; vt, VTUNE (V); cmguess, the tank's common mode at the start (V);
* tstop, the run length (s); tcm, the time from which the common mode is averaged (s); tmax, the largest
* time step (s).
* In (variables): tankp and tankn, the tank's two nodes.
* Out: cmnow, the tank's mean common mode from tcm on (V), and cmguess, the start of the last run. The last
* run's plot stays current. Make attempt and cmnow before the deck's first analysis, so that no plot takes
* them away.
*
* The kick starts the tank at cm0. The varactor gates are AC-coupled and held through about 23 kohm (a time
* constant of some 100 ns, longer with the gate-bias node): a start away from the oscillating common mode
* passes the step to the varactor gates and the frequency then drifts for hundreds of ns (1.8 % from a
* 0.975 V start in band 1 at tt). So each run starts at the common mode that the tank showed in an earlier
* run near the same point, and a run whose common mode lands 20 mV or more from its start is run once more
* from the measured one.
*
* Runs that read the tank's frequency, swing and division take 4 ps steps at most: against 2 ps, f_VCO
* reads 0.04 % lower (4.0082 against 4.0099 GHz at band 1, VTUNE 1.078 V, tt; 14 ns runs of the chain
* with the extracted divider and buffers) in two thirds of the time. The chain's final run, which gives
* the I/Q figures, keeps 2 ps: at 4 ps the I/Q edge error moved by 0.035 deg in the same runs.

let attempt = 0
while attempt < 2
  alterparam band0 = $&b0
  alterparam band1 = $&b1
  alterparam vtune = $&vt
  alterparam cm0 = $&cmguess
  reset
  tran 2p $&tstop 0 $&tmax
  let vc = (v($tankp) + v($tankn))/2
  let np = length(time)
  let width = (time[0,np-2] ge tcm)*(time[1,np-1] - time[0,np-2])
  let cmnow = mean(width*(vc[0,np-2] + vc[1,np-1])/2)/mean(width)
  if attempt = 0 and abs(cmnow - cmguess) ge 0.02
    echo "tank restart: common mode $&cmnow V from $&cmguess V, run again from it"
    let cmguess = cmnow
    destroy all
    let attempt = 1
  else
    let attempt = 2
  end
end
