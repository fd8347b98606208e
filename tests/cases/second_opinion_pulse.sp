* second opinion: CLK high pulse on sg13g2_dfrbp_1, capture {direction}, width {width_ps} ps
* ---------------------------------------------------------------------------
* second_opinion_pulse.sp  Separate CLK high pulse deck for sg13g2_dfrbp_1
* ---------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.include sg13g2_dfrbp_1.sp
.temp 25

* supplies and clear
VVDD VDD     0 1.2
VVSS VSS     0 0
VRST RESET_B 0 1.2

* stimulus
VCLK CLK 0 pwl({clock})
VD   D   0 pwl({data})

* cell and loads
XDUT Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_1
CQ   Q   0 5f
CQN  Q_N 0 5f

.control
set num_threads=1
tran 1p {stop}
meas tran clock_rise when v(clk)=0.6 rise=2
meas tran clock_fall when v(clk)=0.6 fall=2
meas tran q_start    find v(q) at={watch}
meas tran delay      trig v(clk) val=0.6 rise=2 targ v(q)   val=0.6 {q_edge}=1  td={watch}
meas tran delay_qn   trig v(clk) val=0.6 rise=2 targ v(q_n) val=0.6 {qn_edge}=1 td={watch}
meas tran q_end      find v(q) at={end}
.endc
.end
