* sg13g2_dlhrq_1 recovery of RESET_B against GATE falling, hand check
.lib cornerMOSlv.lib mos_tt
.include sg13g2_dlhrq_1.sp
.temp 25

* supply and cell
Vsupply vdd 0 1.2
Xdut q d gate reset_b vdd 0 sg13g2_dlhrq_1
Cq q 0 1f

* data high
Vd d 0 1.2

* The latch is open while GATE is high. It is closed twice under reset, as a reset sequence with
* a running enable does, then left open until the measured closing edge.
Vgate gate 0 PWL(0 1.2 0.5n 1.2 0.531n 0 1n 0 1.031n 1.2 1.5n 1.2 1.531n 0 2n 0 2.031n 1.2 {clock_start}n 1.2 {clock_end}n 0)

* reset asserted from the start, released once
Vreset reset_b 0 PWL(0 0 {release_start}n 0 {release_end}n 1.2)

.control
set num_threads=1
tran 1p {stop}n 0 5p
meas tran qstart find v(q) at={watch}n
meas tran qend find v(q) at={window_end}n
meas tran tq when v(q)=0.6 rise=1
meas tran tback when v(q)=0.6 fall=1
.endc
.end
