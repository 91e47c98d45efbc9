* Three nmos cards and one pmos card, in the kit's layout and in terser ones

.model nmos_a bsimcmg_va type = 1
************************************************************
*                         general                          *
************************************************************
+version = 107             phig    = 4.307           hfin    = 3.2e-008
+l       = 2.1e-008

.MODEL nmos_b bsimcmg_va (TYPE=1 PHIG=4.372
+ HFIN=3.2e-008 $ fin height
+ )

.model nmos_c bsimcmg_va type = 1
+version = 107             l       = 2.1e-008

** pmos
.model pmos_a bsimcmg_va type = -1
+phig    = 4.8681          hfin    = 3.2e-008        eot     = 1e-009
