* recap session ${cell} ${pin} ${state}
.include "${models}"
.include "${netlist}"

.temp ${temperature}
.param vdd=${vdd} ramp=${ramp} tb=${tb} load=${load} spacing=${spacing}

* SUPPLIES AND HELD INPUTS
VVDD VDD 0 ${vdd}
VVSS VSS 0 0
${inputs}

* MEASURED PIN THROUGH THE SENSE SOURCE
VPIN ${pin}_drive 0 PWL(${pin_wave})
VSENSE ${pin}_drive ${pin} 0

XCELL ${ports} ${cell}
${loads}

.options reltol=${reltol} chgtol=${chgtol}
.control
set num_threads=1
save ${saves}
${points}
quit 0
.endc
.end
