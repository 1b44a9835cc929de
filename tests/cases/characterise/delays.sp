* Output Y of RC20 follows input A through a first-order low-pass of 20 ps
.subckt RC20 VSS VDD A Y
R1 A FILTERED 20k
C1 FILTERED VSS 1f
E1 Y VSS FILTERED VSS 1
.ends

* Output Y of SKEWED follows input A through 30 ps while rising and 10 ps while falling
.subckt SKEWED VSS VDD A Y
B1 A FILTERED I = V(A) > V(FILTERED) ? (V(A) - V(FILTERED)) / 30k : (V(A) - V(FILTERED)) / 10k
C1 FILTERED VSS 1f
E1 Y VSS FILTERED VSS 1
.ends
