* recap rx bench ${cell} ${pin} ${state}
.include "${header}"
.include "${netlist}"

.param rxramp=${ramp} rxgap=${gap} rxload=${load}

* SUPPLIES
${supplies}

* SIDE INPUTS
${inputs}

* MEASURED PIN
VRXDRIVE rxdrive 0 PWL(${wave})
VSENSE rxdrive ${pin} 0

* CHARGE INTEGRATOR
* The sense current charges 1 fF, so v(rxq) in volts is the charge in fC. The simulator integrates it
* with the same formula as the cell's own charges, which a measure over sampled current would not.
FRXQ 0 rxq VSENSE 1
CRXQ rxq 0 1f
RRXQ rxq 0 1e15

XRXCELL ${ports} ${cell}
${loads}

.options chgtol=${chgtol}

.control
set num_threads=1
save ${saves}
${points}
quit 0
.endc
.end
