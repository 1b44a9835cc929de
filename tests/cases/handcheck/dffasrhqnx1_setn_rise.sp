* DFFASRHQNx1 with CLK high, D low and RESETN low, SETN rising in 50 ps at 400 ps, QN into 5.76 fF
.include "${models}"
.include "${netlist}"
.temp 25

VVDD VDD 0 0.7
VVSS VSS 0 0
VCLK CLK 0 0.7
VD D 0 0
VRESETN RESETN 0 0

* SETN rests low while clear and preset together hold QN low, then rises, releasing clear, and falls back
VSETN SETNDRIVE 0 PWL(0 0 400p 0 450p 0.7 1000p 0.7 1050p 0)
VSENSE SETNDRIVE SETN 0

XCELL VSS VDD CLK D RESETN SETN QN DFFASRHQNx1_ASAP7_75t_R
CLOAD QN 0 5.76f

.control
set num_threads=1
tran 0.05p 1400p 0 0.1p uic
wrdata ${output} i(VSENSE) v(QN)
quit 0
.endc
.end
