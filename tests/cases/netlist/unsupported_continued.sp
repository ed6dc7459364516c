* an element line over two lines, and no blank line
* lib_one
.subckt lib_one a b
R1 a b
+1k
.ends lib_one
