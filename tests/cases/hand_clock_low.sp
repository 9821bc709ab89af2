* sg13g2_dfrbp_1 low pulse width of CLK, hand check
.lib cornerMOSlv.lib mos_tt
.include sg13g2_dfrbp_1.sp
.temp 25

* supply and cell
Vsupply vdd 0 1.2
Xdut q q_n clk d reset_b vdd 0 sg13g2_dfrbp_1
Cq q 0 1f
Cqn q_n 0 1f

* reset released early
Vreset reset_b 0 PWL(0 0 0.3n 0 0.331n 1.2)

* data low through two clock edges, high once the clock is high
Vd d 0 PWL(0 0 2n 0 2.031n 1.2)

* two edges load Q low, then the clock stays high until the measured low pulse
Vclk clk 0 PWL(0 0 0.5n 0 0.531n 1.2 1n 1.2 1.031n 0 1.5n 0 1.531n 1.2 {fall_start}n 1.2 {fall_end}n 0 {rise_start}n 0 {rise_end}n 1.2)

.control
set num_threads=1

* Keep the largest step at 0.5 ps. At 1 ps ngspice stopped with a timestep too small at the
* leading clock edge.
tran 1p {stop}n 0 0.5p
meas tran qstart find v(q) at={watch}n
meas tran tq when v(q)=0.6 rise=1 td={watch}n
meas tran tback when v(q)=0.6 fall=1 td={watch}n
meas tran qend find v(q) at={window_end}n
.endc
.end
