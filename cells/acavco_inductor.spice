.subckt acavco_inductor tp tn ct vss

* Ideal elements are used in this cell only, because it is never drawn.
* The two halves of a centre-tapped coil are coupled (k = 0.6), so the
* differential inductance is 2 L (1 + k) = 5 nH and the common-mode branch
* is L (1 - k) / 2 = 0.31 nH, which resonates with the tank near 2 f0.
* The series resistance gives Q = 10 at 2.5 GHz and 27 C, and tc1 is the
* kit's met5 coefficient, so the loss follows temperature.

* HALF TOWARDS TP
Lp tp mp 1.5625n
Rp mp ct 3.927 tc1=3.5e-3
Cp tp vss 60f $ to substrate

* HALF TOWARDS TN
* Written from the centre tap outwards, so that differential current aids the flux of the tp half.
Ln mn tn 1.5625n
Rn mn ct 3.927 tc1=3.5e-3
Cn tn vss 60f $ to substrate

* COUPLING
Kcoil Lp Ln 0.6

.ends acavco_inductor
