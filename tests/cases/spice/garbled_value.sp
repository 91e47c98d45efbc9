* A resistor value that is not a number
.subckt bad a b
r1 a b 10.3626
r2 a b 1.2.3k
.ends
