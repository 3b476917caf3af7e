* deck that ngspice refuses: an instance of a subcircuit that does not exist
v1 a 0 1
x1 a 0 no_such_subckt
.control
op
.endc
.end
