* Made-up cells with a known input charge

* An ideal 1 fF capacitor on A
.subckt CAPCELL VSS VDD A Y
C1 A VSS 1f
R1 Y VSS 1k
.ends

* 1 fF on a rising A and 1.6 fF on a falling A
* The B-source adds 0.6 times the capacitor current only while it flows out of the pin.
.subckt SPLITCELL VSS VDD A Y
C1 A MID 1f
VC MID VSS 0
B1 A VSS I = i(VC) < 0 ? 0.6*i(VC) : 0
R1 Y VDD 1k
.ends

* 1 fF to ground and 0.5 fF to output Y, which an ideal inverter drives through 5 kOhm into the load
.subckt MILLERCELL VSS VDD A Y
C1 A VSS 1f
CM A Y 0.5f
E1 DRIVE VSS VDD A 1
R1 DRIVE Y 5k
.ends
