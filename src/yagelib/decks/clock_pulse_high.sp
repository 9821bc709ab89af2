* ${cell} high pulse width of ${clock_pin}
.lib cornerMOSlv.lib ${section}
.include ${netlist}
.temp ${temperature}
.options reltol=1e-4 noinit
.param ${parameters}

* supply and cell
Vsupply vdd 0 {vdd}
Xdut ${nets} ${cell}
${loads}
${sides}

* asynchronous pin released before the preset
Vasync ${async_net} 0 PWL(0 {asserted} {ya} {asserted} {yb} {released})

* data loads the start level, then moves to the captured one
Vdata ${data_net} 0 PWL(0 {start} {da} {start} {db} {target})

* two preset cycles, then the measured pulse
Vclock ${clock_net} 0 PWL(0 0 {c1a} 0 {c1b} {vdd} {c2a} {vdd} {c2b} 0 {c3a} 0 {c3b} {vdd} {c4a} {vdd} {c4b} 0 {pa} 0 {pb} {vdd} {pc} {vdd} {pd} 0)

.control
set num_threads=1
${points}
.endc
.end
