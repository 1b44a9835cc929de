* Input A draws 1.0 fF on a rising edge and 1.6 fF on a falling edge
* A buffered copy of A drives an ideal 1 fF capacitor, and B1 draws its current, scaled, from A
.subckt ASYMMETRIC VSS VDD A Y
E1 COPY VSS A VSS 1
VCOPY COPY MIDDLE 0
C1 MIDDLE VSS 1f
B1 A VSS I = i(VCOPY) > 0 ? i(VCOPY) : 1.6*i(VCOPY)
R1 Y VSS 1k
.ends
