RC low-pass driven by a finite-edge pulse
* =============================================================================
* rc_pulse.sp: source of the rc_pulse.txt wrdata example
* =============================================================================
* Run with "ngspice -b rc_pulse.sp" in this folder.

vin in  0   pulse(0 0.7 100p 20p 20p 480p 1n)
r1  in  mid 1k
c1  mid 0   100f

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 3n
wrdata rc_pulse.txt v(in) v(mid) i(vin)
quit
.endc
.end
