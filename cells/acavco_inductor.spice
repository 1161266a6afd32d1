.subckt acavco_inductor tp tn ct vss

* Ideal elements are used in this cell only, because it is never drawn.
* The series resistance gives Q = 10 at 2.5 GHz and 27 C, and tc1 is the
* kit's met5 coefficient, so the loss follows temperature.

* HALF TOWARDS TP
Lp tp mp 2.5n
Rp mp ct 3.927 tc1=3.5e-3
Cp tp vss 60f $ to substrate

* HALF TOWARDS TN
Ln tn mn 2.5n
Rn mn ct 3.927 tc1=3.5e-3
Cn tn vss 60f $ to substrate

.ends acavco_inductor
