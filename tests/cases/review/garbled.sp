* deck that ngspice cannot read
this line is no element
x1 a b nosuchsubckt
.op
.end
