* sg13g2_dfrbp_1 removal of RESET_B against CLK, hand check
.lib cornerMOSlv.lib mos_tt
.include sg13g2_dfrbp_1.sp
.temp 25

* supply and cell
Vsupply vdd 0 1.2
Xdut q q_n clk d reset_b vdd 0 sg13g2_dfrbp_1
Cq q 0 1f
Cqn q_n 0 1f

* data high
Vd d 0 1.2

* Clock the flop twice under reset before the measured edge, as a reset sequence does. Without
* those edges a release 0.5 ps after the removal still lets Q rise.
Vclk clk 0 PWL(0 0 0.5n 0 0.531n 1.2 1n 1.2 1.031n 0 1.5n 0 1.531n 1.2 2n 1.2 2.031n 0 {clock_start}n 0 {clock_end}n 1.2)

* reset asserted from the start, released once
Vreset reset_b 0 PWL(0 0 {release_start}n 0 {release_end}n 1.2)

.control
set num_threads=1
tran 1p {stop}n 0 5p
meas tran qstart find v(q) at={watch}n
meas tran tq when v(q)=0.6 rise=1 td={watch}n
meas tran qpeak max v(q) from={watch}n to={window_end}n
meas tran qend find v(q) at={window_end}n
.endc
.end
