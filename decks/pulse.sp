* lutra pulse: {check} of {pin} on {cell}, {corner}
* ---------------------------------------------------------------------------
* pulse.sp  Width sample of a clock, clear or preset pulse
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
