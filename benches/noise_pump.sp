* Tildar noise bench: pump and filter at the lock vctrl
* =============================================================================
* noise_pump.sp: pump on, idle and tracking off, and the filter, vctrl held
* =============================================================================
* Run in a folder that holds, beside a link to this deck:
*   corner.spice   the corner's header (vdd, res_scale, cap_scale, cwire)
*   cells.spice    the cell netlists
*   params.inc     written by tildar.noisebench: vctrl and trim5 to trim0
*                  (each 0 or 1)
* so that `ngspice -b noise_pump.sp` in that folder reruns it by hand.
*
* The feedthrough cancel devices have drain tied to source, and ngspice finds
* their inner nodes singular at its first guess and inside the gmin stepping
* that then completes. The bench passes those warnings in this deck only.

.include corner.spice
.include cells.spice
.include params.inc
.options method=trap

* -----------------------------------------------------------------------------
* Supplies and trim code
* -----------------------------------------------------------------------------
vsup   vdd   0  {vdd}
vhi    hi    0  {vdd}
vtrim5 trim5 0  {trim5*vdd}
vtrim4 trim4 0  {trim4*vdd}
vtrim3 trim3 0  {trim3*vdd}
vtrim2 trim2 0  {trim2*vdd}
vtrim1 trim1 0  {trim1*vdd}
vtrim0 trim0 0  {trim0*vdd}

* -----------------------------------------------------------------------------
* Pump cases, each with its own bias and vctrl held
* -----------------------------------------------------------------------------
* on: up and dn both on
xbias_on hi icp_on ilpf_on lo_on mid_on hi_on vdd 0 tildar_bias
Nlpf_on  ilpf_on ilpf_on 0 0 nmos_slvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
xcp_on   hi 0 hi 0 trim5 trim4 trim3 trim2 trim1 trim0 hi hi icp_on mid_on vc_on vdd 0 tildar_cp
cw_on    vc_on 0 {4*cwire}
vh_on    vc_on 0 dc {vctrl} ac 0
hs_on    s_on 0 vh_on 1

* idle: both off
xbias_idle hi icp_idle ilpf_idle lo_idle mid_idle hi_idle vdd 0 tildar_bias
Nlpf_idle  ilpf_idle ilpf_idle 0 0 nmos_slvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
xcp_idle   0 hi 0 hi trim5 trim4 trim3 trim2 trim1 trim0 hi hi icp_idle mid_idle vc_idle vdd 0 tildar_cp
cw_idle    vc_idle 0 {4*cwire}
vh_idle    vc_idle 0 dc {vctrl} ac 0
hs_idle    s_idle 0 vh_idle 1

* off: both on, tracking off
xbias_off hi icp_off ilpf_off lo_off mid_off hi_off vdd 0 tildar_bias
Nlpf_off  ilpf_off ilpf_off 0 0 nmos_slvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
xcp_off   hi 0 hi 0 trim5 trim4 trim3 trim2 trim1 trim0 0 hi icp_off mid_off vc_off vdd 0 tildar_cp
cw_off    vc_off 0 {4*cwire}
vh_off    vc_off 0 dc {vctrl} ac 0
hs_off    s_off 0 vh_off 1

* -----------------------------------------------------------------------------
* Filter
* -----------------------------------------------------------------------------
xbias_f   hi icp_f ilpf_f lo_f mid_f hi_f vdd 0 tildar_bias
Nicp_f    icp_f icp_f 0 0 nmos_lvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
xlpf      vc_filter 0 0 0 lo_f mid_f hi_f ilpf_f vdd 0 tildar_lpf
cw_filter vc_filter 0 {4*cwire}
vh_filter vc_filter 0 dc {vctrl} ac 0
hs_filter s_filter 0 vh_filter 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(s_on) vh_on dec 5 1e3 1e10
wrdata noise_on.txt noise1.onoise_spectrum
noise v(s_idle) vh_idle dec 5 1e3 1e10
wrdata noise_idle.txt noise3.onoise_spectrum
noise v(s_off) vh_off dec 5 1e3 1e10
wrdata noise_off.txt noise5.onoise_spectrum
noise v(s_filter) vh_filter dec 5 1e3 1e10
wrdata noise_filter.txt noise7.onoise_spectrum

* pump output currents at vctrl
op
let x = i(vh_on)
echo "i_on = $&x"
let x = i(vh_idle)
echo "i_idle = $&x"
let x = i(vh_off)
echo "i_off = $&x"
echo "done = 1"
.endc
.end
