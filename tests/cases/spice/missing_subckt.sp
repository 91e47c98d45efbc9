* An instance of a subckt the file does not define
.subckt leaf a b
r1 a b 1k
.ends

.subckt top a b
x1 a b leaf
x2 a
+ b absent_leaf
.ends

.subckt short_top a b
x1 a leaf
.ends
