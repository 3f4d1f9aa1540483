* Case: one kit metal resistor of 100 um under an ngspice operating point
.option scale=1.0u
.include "$models"
.temp $temp
r1 a 0 $model w=$width l=100
v1 a 0 1
.control
set numdgt=10
op
let ohm = -1/i(v1)
print ohm
.endc
.end
