* second opinion: {check} sample of D to CLK on sg13g2_dfrbp_1 at {corner}, margin {margin_ps} ps
* ---------------------------------------------------------------------------
* second_opinion_flop.sp  Separate constraint deck for sg13g2_dfrbp_1
* ---------------------------------------------------------------------------
.lib cornerMOSlv.lib {section}
.include sg13g2_dfrbp_1.sp
.temp {temperature}

* supplies and clear
VVDD VDD     0 {vdd}
VVSS VSS     0 0
VRST RESET_B 0 {vdd}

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
meas tran clock_at when v(clk)={half} rise=2
meas tran data_at  when v(d)={half} {data_edge}=1
meas tran delay    trig v(clk) val={half} rise=2 targ v(q)   val={half} rise=1 td={watch}
meas tran delay_qn trig v(clk) val={half} rise=2 targ v(q_n) val={half} fall=1 td={watch}
meas tran q_end    find v(q) at={end}
.endc
.end
