* second opinion: {check} sample of RESET_B to CLK on sg13g2_dfrbp_1, margin {margin_ps} ps
* ---------------------------------------------------------------------------
* second_opinion_async.sp  Separate recovery and removal deck for sg13g2_dfrbp_1
* ---------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.include sg13g2_dfrbp_1.sp
.temp 25

* The largest step is left at the 1 ps print step. With a 20 ps step and the
* default abstol, vntol and chgtol, recovery passed 2.3 ps and removal 1 ps
* below their committed values.
.options method=gear reltol=1e-4

* supplies and data
VVDD VDD 0 1.2
VVSS VSS 0 0
VD   D   0 1.2

* stimulus
VCLK CLK     0 pwl({clock})
VRST RESET_B 0 pwl({reset})

* cell and loads
XDUT Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_1
CQ   Q   0 5f
CQN  Q_N 0 5f

.control
set num_threads=1
tran 1p {stop}
meas tran clock_at when v(clk)=0.6 rise=2
meas tran reset_at when v(reset_b)=0.6 {reset_edge}=1
meas tran delay    trig v(clk) val=0.6 rise=2 targ v(q)   val=0.6 rise=1 td={watch}
meas tran delay_qn trig v(clk) val=0.6 rise=2 targ v(q_n) val=0.6 fall=1 td={watch}
meas tran q_end    find v(q)   at={end}
meas tran qn_end   find v(q_n) at={end}
meas tran q_max    max  v(q)   from={window} to={end}
meas tran q_min    min  v(q)   from={window} to={end}
meas tran qn_max   max  v(q_n) from={window} to={end}
meas tran qn_min   min  v(q_n) from={window} to={end}
.endc
.end
