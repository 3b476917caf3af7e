* deck that runs and writes no table
.temp 27
v1 a 0 1
r1 a 0 1k
.control
op
.endc
.end
