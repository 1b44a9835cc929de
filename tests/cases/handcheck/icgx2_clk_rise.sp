* ICGx2 with ENA high and SE low, CLK rising in 50 ps at 400 ps, GCLK into 5.76 fF
.include "${models}"
.include "${netlist}"
.temp 25

VVDD VDD 0 0.7
VVSS VSS 0 0
VENA ENA 0 0.7
VSE SE 0 0

* CLK rests low while the latch settles to IQ = 1, then rises and falls back
VCLK CLKDRIVE 0 PWL(0 0 400p 0 450p 0.7 1000p 0.7 1050p 0)
VSENSE CLKDRIVE CLK 0

XCELL VSS VDD ENA SE CLK GCLK ICGx2_ASAP7_75t_R
CLOAD GCLK 0 5.76f

.control
set num_threads=1
tran 0.05p 1400p 0 0.1p uic
wrdata ${output} i(VSENSE) v(GCLK)
quit 0
.endc
.end
