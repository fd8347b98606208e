rc step for raw reader cases
* ---------------------------------------------------------------------------
* raw_rc.sp  Generator of raw_rc.raw and raw_rc_ascii.raw
* ---------------------------------------------------------------------------
* Run in tests/cases with: ngspice -b raw_rc.sp
vin in 0 pwl(0 0 50p 0 60p 1.2)
r1 in q 1k
c1 q 0 50f

.control
set num_threads=1
tran 10p 500p
set filetype=binary
write raw_rc.raw v(in) v(q)
set filetype=ascii
write raw_rc_ascii.raw v(in) v(q)
.endc
.end
