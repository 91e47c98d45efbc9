* Continuation, annotation and case handling in the kit's line forms

.SUBCKT Leaf_Cell VSS A
+ B $ annotation on the port line
R1 A 13 10.3626 $w=1.39091e-08 $l=4.95e-08 $layer=M1 $thickness=3.6e-08 $X=0.027
+ $Y=0.234 $X2=0.027 $Y2=0.1845
c1 13
* comment between a line and its continuation
+ vss 0.0527464F $X=0.072

+ $Y=0.135
r2 B 13 1e-05 $l=2e-09 $X=0.054 $Y=0.2025 $X2=0.056 $Y2=0.2025
c2 b GND 1.5f
.ENDS

.subckt TOP vss vdd in out
X_leaf VSS in
+ OUT Leaf_Cell
M0 out in VSS vss NMOS_LVT L=2e-08 W=8.1e-08
+ nfin=3 $X=0.071 $Y=0.027
c3 vdd 0 2F
.ends TOP

.model NMOS_LVT bsimcmg_va type = 1
************************************************************
+version = 107             bulkmod = 1
+rgatemod= 0               phig    =4.307
+ deltawcv=0  l = 2.1e-008
