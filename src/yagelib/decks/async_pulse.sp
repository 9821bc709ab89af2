* ${cell} pulse width of ${async_pin}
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

* data loads the level opposite the forced one
Vdata ${data_net} 0 {data}

* preset cycles, then the clock parks at the state's level
Vclock ${clock_net} 0 PWL(0 0 {c1a} 0 {c1b} {vdd} {c2a} {vdd} {c2b} 0 {c3a} 0 {c3b} {vdd} {c4a} {vdd} {c4b} {park})

* released before the preset, then the measured pulse
Vasync ${async_net} 0 PWL(0 {asserted} {ya} {asserted} {yb} {released} {pa} {released} {pb} {asserted} {pc} {asserted} {pd} {released})

.control
set num_threads=1
${points}
.endc
.end
