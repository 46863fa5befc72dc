settle case: an RC output held active, powered down, then released

* Writes ngspice_settle.txt, the measure tests' ngspice record for settle. v(out) is 1 V
* until 0.5 us, decays toward 0 until the release at 1 us, then returns to 1 V with a 1 us
* time constant; v(ref) is the active output, 1 V; v(rdy) rises from 3.0 to 3.1 us.
vin in 0 pwl(0 1 0.5u 1 0.501u 0 1u 0 1.001u 1)
r1 in out 1k
c1 out 0 1n
vref ref 0 1
vrdy rdy 0 pwl(0 0 3u 0 3.1u 1.8)

.control
tran 50n 12u 0 50n
linearize v(out) v(ref) v(rdy)
set wr_singlescale
set wr_vecnames
wrdata ngspice_settle.txt v(out) v(ref) v(rdy)
.endc
.end
