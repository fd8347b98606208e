* lutra delay: {related_pin} to {pin} on {cell}, {corner}
* ---------------------------------------------------------------------------
* delay.sp  Propagation delay and output slew at one grid point
* ---------------------------------------------------------------------------
.lib cornerMOSlv.lib {section}
.include {subcircuit}
.temp {temperature}
.option {options}

* supplies
vvdd VDD 0 {vdd}
vvss VSS 0 0

* stimulus
{sources}

* cell and loads
xdut {ports} {cell}
{loads}

.control
set num_threads=1
set filetype=binary
tran {step} {stop} 0 {max_step}
write {raw} {vectors}
.endc
.end
