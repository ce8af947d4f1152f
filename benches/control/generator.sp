* generator: 50 ohm differential source whose phase steps inside the judged window

* The deck sets fin (Hz) and emf (open-circuit peak differential voltage, V) and names the pins ckp and ckn.
* The phase steps by a quarter input cycle inside the judged window, ramped as a raised cosine over twenty
* input cycles (node genstep, in cycles), so that the division test tells a divider that follows its input
* from one that runs free. The ramp is slow because each output crossing comes a delay after its input edge
* and is judged against the phase at its own time. The V sources carry the AC stimulus only.
.param stepcycles=0.25 stepstart={4n + 10/fin} steplength={20/fin}
bgenstep genstep 0 v = {stepcycles}*(0.5 - 0.5*cos({pi}*min(max((time - {stepstart})/{steplength}, 0), 1)))
vsourcep sourcep 0 dc 0 ac 0.5
vsourcen sourcen 0 dc 0 ac 0.5 180
bemfp emfp sourcep v = {emf/2}*sin(2*{pi}*({fin}*time + v(genstep)))
bemfn emfn sourcen v = -{emf/2}*sin(2*{pi}*({fin}*time + v(genstep)))
rsourcep emfp ckp 50
rsourcen emfn ckn 50
