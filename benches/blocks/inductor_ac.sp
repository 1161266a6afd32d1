acavco inductor, differential AC
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/acavco_inductor.spice
.param vdd=1.8

* DIFFERENTIAL DRIVE
* Opposite 1 A sources on the two ends make v(tp) - v(tn) the differential
* impedance, with the centre tap on the supply.
Vct ct 0 {vdd}
Ip 0 tp dc 0 ac 1
In 0 tn dc 0 ac 1 180
Xind tp tn ct 0 acavco_inductor

* COMMON MODE, SUBSTRATE CAPACITANCE
* The centre tap floats here, so the only common-mode path is to substrate.
Rctc ctc 0 1g
Icm 0 cm dc 0 ac 1
Xcm cm cm ctc 0 acavco_inductor

* COMMON MODE, CENTRE TAP ON THE SUPPLY
* Both ends are driven together, so v(cms) over 1 A is the common-mode impedance that the pair
* sees at 2 f0. The coil's own 60 fF per side is the only capacitance, which sets its resonance.
Vcts cts 0 {vdd}
Icms 0 cms dc 0 ac 1
Xcms cms cms cts 0 acavco_inductor

.control
set num_threads=1
save tp tn cm cms
ac lin 1 2.5e9 2.5e9
let z = v(tp) - v(tn)
let w = 2*pi*frequency
let l_diff_nh = real(imag(z)/w*1e9)
let r_diff_ohm = real(z)
let q = real(imag(z)/real(z))
let y = 1/z
let rp_ohm = real(1/real(y))
let y_cm = 1/v(cm)
let c_sub_ff = real(imag(y_cm)/w/2*1e15)
let l_cm_nh = real(imag(v(cms))/w*1e9)
print l_diff_nh q rp_ohm r_diff_ohm c_sub_ff l_cm_nh

* COMMON-MODE SELF-RESONANCE
ac lin 1001 1g 101g
let z_cm_imag = imag(v(cms))
let ghz = real(frequency)/1e9
meas ac f_cm_srf_ghz find ghz when z_cm_imag=0 fall=1
.endc
.end
