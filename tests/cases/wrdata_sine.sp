1 GHz sine through an RC load, written by wrdata in each layout
* ---------------------------------------------------------------------------
* wrdata_sine.sp: wrdata test files from a known sine
* ---------------------------------------------------------------------------

* SIN(VO VA FREQ)
Vsine      a  0  SIN(0 0.5 1G)
Rload      a  b  1k
Cload      b  0  0.5p

.option method=trap

.control
tran 10p 2.5n 0 10p
let tran_end = time[length(time)-1]
print tran_end
wrdata wrdata_sine_paired.txt v(a) v(b) i(Vsine)
set wr_singlescale
wrdata wrdata_sine_single.txt v(a) v(b) i(Vsine)
set wr_vecnames
wrdata wrdata_sine_names.txt v(a) v(b) i(Vsine)
.endc

.end
