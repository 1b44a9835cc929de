* Made-up cell for the tree_pin tests, whose exact tree is known
* Input A is a 1 fF capacitor with a 10 kOhm and 0.5 fF branch beside it, and output Y is tied low
.subckt BRANCHCELL VSS VDD A Y
C1 A VSS 1f
RB A B 10k
CB B VSS 0.5f
R1 Y VSS 1k
.ends
