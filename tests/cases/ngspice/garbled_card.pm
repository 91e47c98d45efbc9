* A parameter without its equals sign

.model nmos_a bsimcmg_va type = 1
+phig    4.307             hfin    = 3.2e-008
