* include of a file that does not exist
.include /nonexistent/models.lib
vin in 0 1
r1 in 0 1k
.op
.end
