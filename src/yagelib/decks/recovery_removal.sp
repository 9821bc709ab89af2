* ${cell} recovery and removal of ${async_pin} against ${clock_pin}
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

* data holds the level that the clock edge loads
Vdata ${data_net} 0 {data}

* two preset cycles up to the level preset (the supply, or 0 for a clock quiet under reset),
* then the reference edge
Vclock ${clock_net} 0 PWL(0 {off} {c1a} {off} {c1b} {preset} {c2a} {preset} {c2b} {off} {c3a} {off} {c3b} {preset} {c4a} {preset} {c4b} {off} {ra} {off} {rb} {on})

* asserted through the preset, released at the swept time
Vasync ${async_net} 0 PWL(0 {asserted} {ya} {asserted} {yb} {released})

.control
set num_threads=1
${points}
.endc
.end
