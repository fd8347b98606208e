* raw_inverter.sp  Inverter run for the raw reader and crossing checks
.lib cornerMOSlv.lib mos_tt

VDD vdd 0 1.2
VSS vss 0 0
VIN in  0 pwl(0 0 100p 0 220p 1.2 1n 1.2 1.08n 0)

XM1 out in vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XM2 out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
CL  out 0 10f

.control
set num_threads=1
tran 1p 2n
set filetype=binary
write binary.raw v(in) v(out)
set filetype=ascii
write ascii.raw v(in) v(out)
meas tran in_rise   when v(in)=0.6  rise=1
meas tran in_fall   when v(in)=0.6  fall=1
meas tran out_fall  when v(out)=0.6 fall=1
meas tran out_rise  when v(out)=0.6 rise=1
meas tran delay_hl  trig v(in) val=0.6  rise=1 targ v(out) val=0.6 fall=1
meas tran delay_lh  trig v(in) val=0.6  fall=1 targ v(out) val=0.6 rise=1
meas tran slew_fall trig v(out) val=0.96 fall=1 targ v(out) val=0.24 fall=1
meas tran slew_rise trig v(out) val=0.24 rise=1 targ v(out) val=0.96 rise=1
.endc
.end
