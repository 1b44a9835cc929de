* Miller fixtures: A loads 0.5 fF to VSS and 0.3 fF to Y
.subckt MILLERINV VSS VDD A Y
CG A VSS 0.5f
CM A Y 0.3f
EY Y VSS VDD A 1
.ends

.subckt MILLERHOLD VSS VDD A Y
CG A VSS 0.5f
CM A Y 0.3f
VY Y VSS 0
.ends
