* Comments only
.param supply = 0.7
