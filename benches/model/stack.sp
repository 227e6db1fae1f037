* selkie-probe pseudo-resistor: stack current against gate voltage
* ----------------------------------------------------------------------------
* stack.sp         stack current against gate voltage, for the model's fit
* ----------------------------------------------------------------------------

.param vsum=0.6 vds=0.005 side=1

* The A end sits on the summing node's voltage and B a few millivolts above
* it and then below it. The difference of the two currents is the stack's
* conductance at its operating point, with the junction leakage taken out.
Va     a   0   {vsum}
Vb     b   0   {vsum + side * vds}
Vgate  gate 0  0
Xstack a b gate 0 pseudores

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
dc Vgate 0 1.4 0.005
let stack_current = i(Va)
wrdata stack_above.data stack_current
alterparam side = -1
reset
dc Vgate 0 1.4 0.005
let stack_current = i(Va)
wrdata stack_below.data stack_current
.endc
.end
