+phig    = 4.307
.model nmos_a bsimcmg_va type = 1
