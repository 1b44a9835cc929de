* Input A is an ideal 1 fF capacitor and output Y is tied low through 1 kOhm
.subckt CAP1F VSS VDD A Y
C1 A VSS 1f
R1 Y VSS 1k
.ends
