* The second card has no type

.model nmos_a bsimcmg_va type = 1
+phig    = 4.307

.model pmos_a bsimcmg_va
+phig    = 4.8681
