* A made-up cell in the kit's form, with resistors under 1 milli-ohm inside its parasitic subckt and in its body
.subckt PM_TWO%A vss 1 2 3
c1 1 vss 0.01f $X=0.1 $Y=0.2
c2 3 vss 0.02f
r1 2 1 10u
r2 3 4 0.00099
r3 4 1 0.001
.ends

.subckt TWO VSS VDD A Y
M0 Y N_2 VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
M1 Y N_3 VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
x_PM_TWO%A vss A N_2 N_3
+ PM_TWO%A
r9 N_3 N_5 1e-05
c9 N_5 VSS 0.03f
.ends
