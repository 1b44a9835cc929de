* INVx1 driving the CLK pin of DFFHQNx2 through 50 ohm and 0.5 fF, CLK rising at 40 ps with D low and QN low
.include "${models}"
.include "${netlist}"
.temp 25

VVDD VDD 0 0.7
VVSS VSS 0 0

* D goes high, a CLK pulse stores it so that QN falls, D goes low again
VD D 0 PWL(0 0 200p 0 210p 0.7 700p 0.7 710p 0)

* The inverter's input is the complement of CLK and falls in 50 ps at 1000 ps, crossing 0.35 V at 1025 ps
VIN IN 0 PWL(0 0.7 400p 0.7 410p 0 500p 0 510p 0.7 1000p 0.7 1050p 0 1400p 0)

XDRIVER VSS VDD IN NEAR INVx1_ASAP7_75t_R
CNEAR NEAR 0 0.25f
RWIRE NEAR FAR 50
CFAR FAR 0 0.25f
RTAP FAR CLK 1
XFLOP VSS VDD CLK D QN DFFHQNx2_ASAP7_75t_R
CQN QN 0 4f

.options reltol=1e-4 chgtol=1e-17
.control
set num_threads=1
tran 0.01p 1400p 0 0.1p uic
wrdata ${output} v(IN) v(CLK) v(QN)
quit 0
.endc
.end
