Exponential source that ends a transient with timestep too small
* ---------------------------------------------------------------------------
* timestep_abort.sp: ngspice log of an aborted transient
* ---------------------------------------------------------------------------

* PULSE(V1 V2 TD TR TF PW PER)
Vstep      a  0  PULSE(0 1 1n 1f 1f 2n 4n)
Bexp       y  0  V = exp(1000*v(y)*v(a))
Rload      y  0  1

.option method=trap

.control
tran 1p 10n
let tran_end = time[length(time)-1]
print tran_end
.endc

.end
