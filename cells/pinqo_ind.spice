* pinqo_ind: tank inductor

.subckt pinqo_ind A B

* The kit has no inductor model: this is the specification's lumped inductor, 2 nH with
* the series resistance that gives Q = 10 at 4.0 GHz (2*pi*4 GHz*2 nH/10).
L1 A mid 2n
R1 mid B 5.027

.ends pinqo_ind
