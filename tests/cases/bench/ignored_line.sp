* deck with a resistor that has no value
v1 a 0 1
r1 a 0
.op
.end
