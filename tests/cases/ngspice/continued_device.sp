* An inverter whose device lines carry W on a continuation line

.subckt PM_TINV%A vss 1 2
r1 1 2 10
c1 2 vss 0.01f
.ends

.subckt TINV VSS VDD
+ A Y
M0 Y N_g VSS VSS nmos_lvt L=2e-08
+ W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
m1 Y N_g VDD VDD pmos_lvt L=2e-08 w=8.1e-08 nfin=3 $X=0.071
+ $Y=0.162 $W=1
x_PM_TINV%A vss A N_g PM_TINV%A
.ends
