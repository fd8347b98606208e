* lutra paths: {design} at {corner}
* ---------------------------------------------------------------------------
* paths.sp  Mapped design at transistor level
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

* design and port loads
{instances}
{loads}

.control
set num_threads=1
set filetype=binary
tran {step} {stop} 0 {max_step}
write {raw} {vectors}
.endc
.end
