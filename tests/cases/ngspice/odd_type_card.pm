* A card whose type is neither 1 nor -1

.model nmos_a bsimcmg_va type = 2
+phig    = 4.307
