* A cell whose input network is not in the file

.subckt TINV VSS VDD A Y
M0 Y N_g VSS VSS nmos_lvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 Y N_g VDD VDD pmos_lvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
x_PM_TINV%A vss A N_g PM_TINV%A
.ends
