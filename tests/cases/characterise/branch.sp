* Input A is a 1 fF capacitor with a 10 kOhm and 0.5 fF branch beside it, and output Y is tied low
.subckt BRANCH VSS VDD A Y
C1 A VSS 1f
RB A B 10k
CB B VSS 0.5f
R1 Y VSS 1k
.ends

* The same with a 400 kOhm branch, whose 200 ps tail outlasts a 100 ps gap
.subckt SLOWBRANCH VSS VDD A Y
C1 A VSS 1f
RB A B 400k
CB B VSS 0.5f
R1 Y VSS 1k
.ends
