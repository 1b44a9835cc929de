* DHLx1 transparent with CLK high, D rising in 50 ps at 400 ps, Q into 5.76 fF
.include "${models}"
.include "${netlist}"
.temp 25

VVDD VDD 0 0.7
VVSS VSS 0 0
VCLK CLK 0 0.7

* D rests low while the open latch settles to Q = 0, then rises and falls back
VD DDRIVE 0 PWL(0 0 400p 0 450p 0.7 1000p 0.7 1050p 0)
VSENSE DDRIVE D 0

XCELL VSS VDD CLK D Q DHLx1_ASAP7_75t_R
CLOAD Q 0 5.76f

.control
set num_threads=1
tran 0.05p 1400p 0 0.1p uic
wrdata ${output} i(VSENSE) v(Q)
quit 0
.endc
.end
