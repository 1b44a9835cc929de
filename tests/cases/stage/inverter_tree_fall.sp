* INVx1 driving a tree of C0a = C0b = 0.45 fF with a branch of 20 kohm and 0.2 fF through 150 ohm and 0.3 fF
.include "${models}"
.include "${netlist}"
.temp 25

VVDD VDD 0 0.7
VVSS VSS 0 0

* The inverter's input rises in 37.5 ps at 500 ps, 30 ps between 10% and 90%, crossing 0.35 V at 518.75 ps
VIN IN 0 PWL(0 0 500p 0 537.5p 0.7 900p 0.7)

XDRIVER VSS VDD IN NEAR INVx1_ASAP7_75t_R
CNEAR NEAR 0 0.15f
RWIRE NEAR FAR 150
CFAR FAR 0 0.15f
RTAP FAR PIN 3
CPIN PIN 0 0.45f
RBRANCH PIN BRANCH 20k
CBRANCH BRANCH 0 0.2f

.options reltol=1e-4 chgtol=1e-17
.control
set num_threads=1
tran 0.01p 900p 0 0.1p uic
wrdata ${output} v(IN) v(PIN)
quit 0
.endc
.end
