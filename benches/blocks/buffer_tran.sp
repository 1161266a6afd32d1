acavco_buffer driven by the tank swing at 2.5 GHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/acavco_buffer.spice
.param vdd=1.8
.param freq=2.5e9
.param swing_lo=0.3
.param swing_hi=0.45
.param rsource=100

* REFERENCE
Vref vref 0 {vdd}
Iref vref nbias 100u
XMD nbias nbias ndegen 0 sky130_fd_pr__nfet_01v8 w=25 l=2 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16
XRD ndegen 0 0 sky130_fd_pr__res_high_po w=1.41 l=11.2
Von von 0 {vdd}
Ron von on 10k

* LOW SWING
Vsplo splo 0 dc {vdd} ac 0.5 sin({vdd} {swing_lo} {freq} 0 0 0)
Vsnlo snlo 0 dc {vdd} ac 0.5 180 sin({vdd} {swing_lo} {freq} 0 0 180)
Rsplo splo tplo {rsource}
Rsnlo snlo tnlo {rsource}
Vbuflo vddlo 0 {vdd}
Xlo tplo tnlo outplo outnlo nbias on vddlo 0 acavco_buffer
Clpo outplo 0 30f
Clno outnlo 0 30f
Bdlo dlo 0 v=v(outplo)-v(outnlo)

* HIGH SWING
Vsphi sphi 0 dc {vdd} ac 0.5 sin({vdd} {swing_hi} {freq} 0 0 0)
Vsnhi snhi 0 dc {vdd} ac 0.5 180 sin({vdd} {swing_hi} {freq} 0 0 180)
Rsphi sphi tphi {rsource}
Rsnhi snhi tnhi {rsource}
Vbufhi vddhi 0 {vdd}
Xhi tphi tnhi outphi outnhi nbias on vddhi 0 acavco_buffer
Clph outphi 0 30f
Clnh outnhi 0 30f
Bdhi dhi 0 v=v(outphi)-v(outnhi)

* DISABLED
Vbufoff vddoff 0 {vdd}
Xoff vref vref outpoff outnoff nbias 0 vddoff 0 acavco_buffer

.control
set num_threads=1
save v(splo) v(tplo) v(dlo) v(dhi) i(vbuflo) i(vbufhi) i(vbufoff) v(xlo.common) v(xlo.degen)

* OPERATING POINT
op
let vds = v(xlo.common)-v(xlo.degen)
echo "tail_vds_v = $&vds"
* inputs at the tank's DC level, as at its zero crossing
let margin = (@m.xlo.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xlo.xm3.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "tail_margin_mv = $&margin"
let ioff = -i(vbufoff)*1e9
echo "i_off_na = $&ioff"

* INPUT CAPACITANCE
* Taken with differential drive at the balanced point, where the pair's Miller gain is largest.
* The 100 below is rsource, which the control section cannot read.
ac lin 1 2.5e9 2.5e9
let ip = (v(splo)-v(tplo))/100
let cin_ff = imag(ip/v(tplo))/(2*pi*2.5e9)*1e15
echo "cin_ff = $&cin_ff"

* SWING AND DUTY
* The record starts at 16 ns and holds exactly ten periods. It is resampled on a 0.1 ps grid,
* so the duty cycle comes from the share of samples above zero without any meas line.
tran 0.1p 20n 16n 4p
linearize v(dlo) v(dhi) i(vbuflo) i(vbufhi)
foreach swing lo hi
  let vout = (vecmax(v(d{$swing})) - vecmin(v(d{$swing})))*1000
  let duty = mean(v(d{$swing}) gt 0)*100
  let isupply = -mean(i(vbuf{$swing}))*1000
  echo "vout_mvpp_$swing = $&vout"
  echo "duty_pct_$swing = $&duty"
  echo "i_vdd_ma_$swing = $&isupply"
end
.endc
.end
