* The device names a model that no file defines
.subckt BROKEN VSS VDD A Y
NM1 Y A VSS VSS nosuchmodel l=20e-9 nfin=2
R1 Y VSS 1k
.ends
