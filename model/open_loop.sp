* Tildar open-loop gain at an operating point
* =============================================================================
* open_loop.sp: linear loop gain of the model, fb over phase error
* =============================================================================
* params.inc, written by tildar.model, gives the operating point: icp (A,
* with the small-signal charge gain), kvco (Hz/V), the tuning path's pole
* and delay, the filter, and the loop delay. The PFD samples once per ref2
* period, taken as half a period of delay on top of the divider and PFD
* delays. The tuning path's delay joins them in the one matched line, since
* a delay commutes with the rest of the linear loop.

.include params.inc
.param pi = 3.141592653589793

vpe    pe 0 dc 0 ac 1
tdelay pe 0 delayed 0 z0=50 td={sampling + delay + tune_delay}
rterm  delayed 0 50
gpump  0 vctrl delayed 0 {icp / (2 * pi)}
r1     vctrl c1 {r}
c1     c1 0 {c1}
c2     vctrl 0 {c2}
rleak  vctrl 0 1e13
gtune  0 tune vctrl 0 1
rtune  tune 0 1
ctune  tune 0 {tune_tau}
gvco   0 theta tune 0 {2 * pi * kvco}
ctheta theta 0 1
rtheta theta 0 1e18
efb    fb 0 theta 0 {1 / 4}


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 200 1e5 5e9
let magnitude = mag(v(fb))
let phase = cph(v(fb)) * 180 / pi
wrdata openloop.txt magnitude phase
echo "done = 1"
.endc
.end
