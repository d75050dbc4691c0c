# Tildar

Tildar is a 2.5 to 5.0 GHz clock multiplier IP for the transmit clock of a serial
link, on the ASAP7 predictive FinFET kit at 0.7 V ±5% from -40 to 125 °C. It is an
XOR-doubled, charge-pump ring PLL that multiplies a 312.5 to 625 MHz reference by 8.
The pump current follows the control voltage (adaptive bandwidth tracking), so the
loop bandwidth stays a fixed share of the doubled reference. A 4-bit band bank
covers the ring's spread over corners, and control logic searches the band, trims
the pump for each band and detects lock. It is a pre-layout design on the kit's
predictive models, with ideal resistors and capacitors and estimated wire loads.

## 1. Block diagram

```
            +---------+ ref2 +-----+ up/dn +----------+ vctrl +------------------+ ringp +---------+
 ref_in -+->| doubler |----->| PFD |------>| pump     |------>| 4-stage ring     |------>| TSPC /4 |--+--> fb
         |  +---------+      +-----+       | + track  |   |   | + 4-bit bank     |       +---------+  |
         |                      ^ fb       +----------+   |   +------------------+                  v
         |                      |              ^ trim  +-------+   ^ band | ringn          +---------+
         |                      |              |       | R C1  |   |      v                | TSPC /4 |--+
         |                      |              |       | C2    |   |  +---------+          +---------+  |
         |                      |              |       +-------+   |  | out buf |--> clk_out (20 fF)   | fb16, fbq1
         |                      |              |         ^ cal_en, |  +---------+                      |
         |                      |              |         | preset  |                                   |
         |  +-----------------------------------------------------------------------------------+      |
         +->| tildar_ctrl at ref_in/2: sequencer, band search, gain count, trim, lock, registers |<-----+
            +-----------------------------------------------------------------------------------+
                 ^ pclk, APB                  | lock        | vco_en, bias_en, cp_en, track_en
              constant-gm bias with start-up: pump current, filter buffers, presets
```

Each analog block is one xschem leaf cell in `xschem/cells`, joined by the
hand-written `spice/tildar_core.spice`. The control logic (`tildar_ctrl`) is
synthesisable SystemVerilog in `rtl/`, described with its registers in
`doc/logic.rst`. Its code widths, window lengths and trim rule are held once in the
package `rtl/tildar_pkg.sv`, which the transistor loop bench also reads to calibrate
as the logic does. The behavioural model of the loop is a set of plain ngspice
decks in `model/` (the loop itself in `model/loop.sp`, the ring in
`model/tildar_osc.va`), which `tildar/model.py` fits and runs.

| Cell | Function |
|---|---|
| tildar_doubler | XOR of the reference and a ten-stage slvt delay chain |
| tildar_pfd | Pass-transistor master-slave flip-flops, NAND reset of two stacks in opposite order that clears the slaves one inverter before the masters; the slave reset cuts the pass path, so the reset timing does not depend on how long up has been high |
| tildar_cp | Current-steering pump with 24-fin switches and half-size feedthrough cancel devices on vctrl and the dummy node, replica amplifier (input pair of stacked devices) holding the dummy node, two offset tracking pairs, 6-bit trim of 1.24 µA a code at tt |
| tildar_lpf | R, C1, C2 (106 fF drawn), the R-C1 park switch, the preset mux and two followers |
| tildar_vco | Four pseudo-differential slvt stages with half-strength cross-coupled inverters and 1-fin feed-forward pass gates driven by ring nodes, 4-bit capacitor bank; a regulated head: the head copies a replica current set by vctrl and a resistor, and a replica amplifier holds the copy against vdd, with 80 fF on the head and 10 fF on the amplifier's output for a tuning pole near 1 GHz at ss; output stages on the head, AC-coupled into vdd inverters |
| tildar_div4 | TSPC divide-by-4 as a two-stage twisted ring, keepers enabled on the second instance |
| tildar_outbuf | 40 fF AC coupling, first inverter biased from a replica through five transmission gates, drive stages into 20 fF |
| tildar_bias | Constant-gm cell with start-up, middle preset at 0.44·vdd from a vdd divider, I·R preset step |
| tildar_ctrl | Logic at ref_in/2: sequencer with ring-start retries, binary band search with neighbour check, gain count in fb units, trim by division, lock on the running count difference, fb16-domain watchdog, APB registers |

## 2. Results

The rows of the specification are given below, worst over the corners tt (0.70 V,
25 °C), ss (0.665 V, 125 °C, R and C +20%) and ff (0.735 V, -40 °C, R and C -20%).
Every figure comes from the CI run of `.ci/run` on a clean clone with an empty HOME
at commit c57602c (`signoff run signoff/tildar.toml`), from the schematic (the
xschem cells with junction areas and estimated wire loads), the model, or an
estimate as the last column says. The same table, with the stretch rows, the
project's own rows and the runs outside CI, is in the datasheet,
`doc/datasheet.rst`, section 6. Only SIGNOFF PASS is signed off. That CI run ended
SIGNOFF PASS, with 72 of 72 spec items and 4 of 4 planted faults passed and 754
pytest cases passed, in 2855 s of wall time and 277.8 minutes of CPU on 8 cores,
over the 40 and 200 minutes that a CI run may take (ci_cpu_time, section 4.10).
The locked limits have since gained seven rows of the reference duty-cycle
corrector, which goes beyond the specification and is not built yet. They stand
in `signoff/pending` with the project's own open items, so the CI run at commit
729a46b, whose benches and figures are those above, ended SIGNOFF OPEN with 72 of
79 spec items passed (the seven open), 4 of 4 faults and 754 pytest cases passed,
in 2189 s of wall time and 219.3 minutes of CPU. `signoff run
signoff/tildar.toml --release` was tried once at commit 7ef877b, before the model
was fitted at the lock band, and ended SIGNOFF PASS (faults 4 of 4); it has not
been run since.

| Row | Limit | Worst | Corner | Bench | Source |
|---|---|---|---|---|---|
| Output range, low end (range_low) | 2.50 GHz or less | 2.36 GHz | ff | ring | schematic |
| Output range, high end (range_high) | 5.00 GHz or more | 6.42 GHz | ss | ring | schematic |
| Band overlap (band_overlap) | 5% or more | 7.1% | ss | ring | schematic |
| Ring start (ring_start) | 5 ns or less | 2.45 ns | ss | ring | schematic |
| Band hold over temperature and supply (band_hold) | 0% or more | 4.6% | ff | drift | schematic |
| Lock on transistors at typical (lock_typical) | 25 ps or less | 13.8 ps | tt | loop | schematic |
| Lock on transistors at every corner (lock_corners) | 25 ps or less | 13.8 ps | tt | loop | schematic |
| Input spur (spur_input) | -35 dBc or less | -38.8 dBc | ff | loop | schematic |
| Reference spur (spur_reference) | -35 dBc or less | -60.3 dBc | ff | loop | schematic |
| Power at 5 GHz (power) | 12 mW or less | 0.645 mW | tt | loop | schematic |
| Power, stretch (power_stretch) | 8 mW or less | 0.645 mW | tt | loop | schematic |
| Lock time from reset (lock_time_low, lock_time_high) | 5 µs or less | 4.33 µs | ss, 2.5 GHz | model | model |
| Bandwidth over fref2 (bandwidth_low, bandwidth_high) | 1/40 to 1/20 | 0.0282 to 0.0447 | ff 2.5 GHz, ss 5.0 GHz | model | model |
| Phase margin with the tuning pole (phase_margin_low, phase_margin_high) | 55° or more | 58.3° | ss, 5.0 GHz | model | model |
| Random jitter (jitter) | 5 ps rms or less | 2.26 ps rms | ss | noise | estimate |
| Random jitter, stretch (jitter_stretch) | 4 ps rms or less | 2.26 ps rms | ss | noise | estimate |
| Model agreement (model_agreement) | 20% or less | 5.2% | ss | loop | model and schematic |
| Model's settled offset against the loop's (model_offset_agreement, the project's own) | 5 ps or less | 1.73 ps | ss | loop | model and schematic |
| Model's ring frequency at each cold start's end point against a transistor ring run there (model_ring_at_lock, the project's own) | 0.5% or less | 0.09% | tt | model | model and schematic |
| Model's tracked pump currents at each end point against the transistor pump there (model_pump_at_lock, the project's own) | 1% or less | 0.51% | ss | model | model and schematic |
| Static phase error under mismatch at 5.0 GHz (static_phase_error) | ±25 ps | 14.8 ps | ss | offset | schematic |
| Static phase error under mismatch at 2.5 GHz (static_phase_error_low) | ±25 ps | 18.9 ps | ff | offset | schematic |
| Logic bench failures (logic_bench) | 0 | 0 | tt | logic | RTL with the model |
| Dead-pump run, lock rises (dead_loop_lock, the project's own) | 0 | 0 | ss | model | RTL with the model |
| Unknown outputs after reset (logic_reset) | 0 | 0 | tt | logic | RTL in Icarus |
| Detailed-route violations of the logic (logic_routing) | 0 | 0 | kit corners | flow | routed logic |
| Setup slack at the slow and fast corners (logic_setup_slow, logic_setup_fast) | 0 ns or more | 0.078 and 0.172 ns | kit corners | flow | routed logic |
| Hold slack at the slow and fast corners (logic_hold_slow, logic_hold_fast) | 0 ns or more | 0.054 and 0.020 ns | kit corners | flow | routed logic |

The block budgets of the architecture are held as the project's own rows in the
same run. Their worst figures are given below (schematic, same CI run).

| Block budget | Limit | Worst | Corner |
|---|---|---|---|
| Ring Kvco/fout in every band | 0.6 to 1.5 /V | 1.18 to 1.38 /V | ss, ff |
| Ring supply pushing for a 5% step (drift bench) | 2.5% or less | 0.61% | ss |
| Typical span | 1.65 GHz or lower to 7.7 GHz or higher | 1.60 to 8.23 GHz | tt |
| Band overlap at typical | 10% or more | 17.7% | tt |
| Ring power | 2 mW or less | 0.50 mW | ff |
| Middle preset over vdd | 0.42 to 0.46 | 0.439 to 0.444 | ff, ss |
| Low preset above the window bottom (R1) | 0 mV or more | 20.9 mV | ss |
| High preset below the window top (R1) | 0 mV or more | 41.6 mV | ss |
| Preset step | 80 to 160 mV | 106 to 153 mV | ff, ss |
| Pump unit current from the bias (icp) | 7.5 to 17.5 µA | 12.9 to 14.0 µA | tt, ff |
| Bias start-up after enable | 50 ns or less | 0.53 ns | ss |
| vctrl settling to 1% of a preset step (R2) | 10 ns or less | 6.4 ns | ss |
| Tuning path pole (tuning bench) | 981 MHz or more | 998 MHz | ss |
| Least 5 ps charge slope over the mean, -30 to +30 ps (model fit's slice) | 0.7 or more | 0.870 | ff |
| vctrl parasitic capacitance | 20 fF or less | 10.4 fF | ff |
| Pump up against down current over the window | 5% or less | 4.0% | ss |
| Pump current over the window, tracking off | 10% or less | 3.0% | ss |
| Pump dummy node held against vctrl | 25 mV or less | 18.0 mV | ss |
| Doubler pulse after a rising and a falling edge | 40 to 80 ps | 42.2 to 77.0 ps | ff, ss |
| Doubler rise-to-fall delay skew | ±2 ps | 0.89 ps | ff |
| PFD reset pulse | 25 to 50 ps | 27.1 to 48.2 ps | ff, ss |
| PFD slave reset ahead of master reset | 0 ps or more | 5.6 ps | ff |
| PFD charge gain at ±2 ps (dead zone) | 0.8 to 1.2 | 0.94 | ff |
| PFD at 1.4 GHz | pass | pass | all |
| Both dividers at both ends of their input ranges (R9) | divide by 4, every period | 4, pass | all |
| Second divider's stage code 00, 01, 11, 10 | pass | pass | all |
| clk_out duty into 20 fF, driven by the ring | 47 to 53% | 47.8% | ss |
| clk_out duty, 5 GHz stand-ins at full and 0.45 V swing | 47 to 53% | 47.7% | ss |
| clk_out low and high within 5% of the rails | 5% or less | 1.1% | ff |
| Output buffer power | 500 µW or less | 80 µW | ff |
| Output buffer coupling corner | 250 MHz or less | 152 MHz | ff |

The bias presets by corner are listed below (bias bench, schematic, same CI run).
The window is 0.20 V to vdd - 0.25 V.

| Corner | Low preset (V) | Middle preset (V) | High preset (V) | Window top (V) | Step (mV) | icp (µA) |
|---|---|---|---|---|---|---|
| tt | 0.247 | 0.309 | 0.370 | 0.450 | 122.7 | 12.9 |
| ss | 0.221 | 0.295 | 0.373 | 0.415 | 152.5 | 13.5 |
| ff | 0.269 | 0.323 | 0.376 | 0.485 | 106.4 | 14.0 |

The tuning curves at tt are shown in `doc/plots/tuning_tt.png` (ring_curves deck,
schematic, run by hand on the netlist of commit ba29673, whose ring core the later
commits keep), and the lock transient at tt in `doc/plots/lock_tt.png` (loop bench,
schematic, CI run at commit 7ef877b). The lock plot shows the closing from the high preset
(11.2% above the target), the settled error, vctrl and the response to the 30 ps
reference advance.

![Tuning curves at tt](doc/plots/tuning_tt.png)

![Lock transient at tt](doc/plots/lock_tt.png)

## 3. Set-up and use

Two commands do all set-up on a fresh machine (Debian packages, a Python virtual
environment in `build/venv`, the xschem netlists):

| Command | What it does |
|---|---|
| `make lock` | Main job: the transistor loop at one corner (`CORNER=tt` by default), printing its figures |
| `make test` | pytest, then the whole sign-off run `signoff run signoff/tildar.toml` |

`make ring`, `make drift`, `make divider`, `make filter`, `make bias`, `make pump`,
`make vctrl_cap`, `make doubler`, `make pfd`, `make outbuf`, `make tuning`, `make model` and
`make noise` run one bench at `CORNER`, and `make logic` and `make flow` run the
logic bench and the stock OpenROAD flow of the logic, which have no corner. `make behavioural` runs the first fixed-band behavioural loop,
`make lock-plot` draws the lock transient of the last tt loop run, `make cold-plot`
the cold start of the last tt model run, and `make noise-plot` the phase noise by
source of the last ss noise run, and `make logic-plot` the routed logic of the last
flow run. `make wireload-report` runs the ring, model and
loop benches at every corner with single and doubled wire loads (`JOBS` at a time,
about 3.5 CPU hours) and writes `doc/wireload.rst`.

The project needs these tools on the machine: ngspice 45 with its d_cosim and
vlnggen, OpenVAF, xschem, Icarus Verilog (the reset test), Verilator (the logic in
the model, and lint), Yosys (a synthesis check in pytest), OpenROAD-flow-scripts
(`$FLOW_HOME`, the logic's flow) with KLayout (its plot), and `signoff`, the
sign-off command, which judges every row of the specification. The set-up installs
g++, make and Python 3 with numpy, scipy, matplotlib and pytest. Only a run whose
last line reads SIGNOFF PASS is signed off. `signoff/pending` lists every row, bench, cell and
fault that is not met or not built yet, with its reason, and CI prints it.

## 4. Notes on the runs

### 4.1 Loop bench

The loop bench (`tildar/loopbench.py`, bench `loop`) closes the loop where the
logic will leave it. Every transistor run is the plain deck `benches/loop.sp`,
run in a folder of its own beside the `params.inc` and `reference.inc` that the
bench writes for it and links to the corner's header, cells and core, so that
`ngspice -b loop.sp` in that folder runs it again by hand. Band search and gain measurement run with the loop open, the
R-C1 branch parked at the selected preset and a buffered preset on vctrl. Every
control comes through 2 kOhm onto a wire load, as from the logic's output
flip-flops, and every supply group (vdd_ana, vdd_vco, vdd_dig, vdd_buf) comes from
its source through 1 Ohm of package and grid into 200 pF of on-chip decoupling
(scaled with the corner's capacitors) with 0.5 Ohm in series. Package inductance
is left out, and no run has checked whether it matters. Each count
is the whole number of fb edges that a window of the package's logic cycles holds
at the ring frequency of a short transistor run. The band is found by binary
search at the middle preset (count target 4 × 32), the neighbouring band on the
other side is counted too, and the band whose count is nearer the target is kept.
The count difference D between the low and high presets over 160 logic cycles sets
the trim as round(3294 / D), clipped to 1 to 63, the rule of `rtl/tildar_pkg.sv`.
The loop then closes as cal_en falls and cp_en rises, with vctrl and C1 at the
preset on the far side of the target from the band's middle count (section 4.4),
and the reference placed so that ref2 leads fb by 30 ps at the first comparison.
It settles for 5·R·C1 at the corner, counted in input cycles (113, 162 and 72 at
tt, ss and ff), then runs 32 input cycles, over which the phase error, spurs
and power are taken, and last a 30 ps advance of the reference, whose response
over 40 input cycles is saved for the model comparison. The reference has 49% duty and 20 ps
edges through 500 Ohm. Every run starts from a 200 ps supply ramp, because
ngspice's operating point of the core does not converge at every corner.

The table below gives each corner's run (loop bench, schematic, CI run at commit
c57602c). The step figure is the mean of the first two errors after the 30 ps
advance, less the offset.

| Corner | Band | D | Trim | Middle preset (V) | Error at closing | Phase error (ps) | Static offset (ps) | Settling to ±3 ps (ns) | Input spur (dBc) | Reference spur (dBc) | Power (mW) | Step (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2 | 111 | 30 | 0.306 | +11.0% (high) | 13.8 | -4.4 | 150 | -40.5 | -60.4 | 0.645 | 28.0 |
| ss | 1 | 114 | 29 | 0.293 | -16.6% (low) | 13.0 | -4.1 | 232 | -43.8 | -72.8 | 0.606 | 26.9 |
| ff | 5 | 103 | 32 | 0.321 | +11.1% (high) | 13.3 | -3.6 | 94 | -38.8 | -60.3 | 0.813 | 27.5 |

The windows were made shorter at commit c57602c to cut the run's CPU (section
4.10): the spurs, phase error and power were read before over the last 32 of 64
input cycles after settling, and the step was followed for 64. At ss the loop's
offset still moves by about 1 ps over the 32 cycles that the window no longer
waits (-4.1 against -5.2 ps, schematic, the closed run of the CI run at commit
2b063a0 read again over both windows), which shows in the model's offset against
the loop's at ss, 1.73 ps against 0.60 ps before (limit 5 ps, CI runs at commits
c57602c and 30a22e9); the loop still meets its 3 ps settling band 28 ns before
the window there (CI run at commit c57602c).

The closed runs held 100,764, 121,028 and 83,868 time points at tt, ss and ff,
and the whole bench took 962, 1058 and 868 s of CPU (same
CI run), under the 30 minutes a corner above which the specification's two-run
form would serve. The closing now starts from the far preset, so the error at
closing is 11 to 17% and settling to ±3 ps takes 96 to 244 ns.

The phase error alternates by about ±9 ps from one ref2 cycle to the next, because
the 49% duty input moves every second doubler pulse by 16 ps. That alternation is
also the input spur. A run by hand at tt with cp_en held low, from the same start,
read 402 ps, and a pytest case with fb running free from the same start fails the
row. No figure of this bench is random jitter: the run is noiseless.

The closed run is one run at every corner, at a 4 ps largest step (50 steps a
5 GHz cycle), and the preset and closing runs take the same step, so that the
calibration counts the ring as the closed run simulates it. The 4 ps step was
chosen from two loop bench runs at tt on the same band and trim (runs by hand at commit 8657063 and at d3c8998 with
2 ps). The table below compares them.

| Closed run at tt | 2 ps | 4 ps |
|---|---|---|
| Time points | 198,277 | 100,618 |
| CPU of the closed run (s) | 1345 | 778 |
| Phase error (ps) | 10.04 | 9.53 |
| Static offset (ps) | +1.41 | +1.00 |
| Settling to ±3 ps (ns) | 103.6 | 103.6 |
| Input spur (dBc) | -43.1 | -43.7 |
| Reference spur (dBc) | -84.7 | -72.6 |
| Power (mW) | 0.640 | 0.642 |
| Step landed (ps) | 28.31 | 28.26 |
| Step bandwidth, transistors (MHz) | 39.44 | 39.61 |
| step_error_pct | 11.24 | 10.78 |

The reference spur at 4 ps is the numerical floor of the coarser step, 38 dB
under its limit. At ss the 4 ps run (by hand, commit 8657063) read 8.96 ps of
phase error, -0.93 ps of offset, 211 ns of settling, -48.0 dBc of input spur,
0.602 mW and a step error of 19.1%, against 9.1 ps, -1.0 ps, 211 ns, -48.1 dBc,
0.60 mW and 19.2% at 2 ps in the CI run at commit 1601f1c. The whole bench then
took 1184 s of CPU at tt and 1338 s at ss, against 1772 s at tt at 2 ps.

At ff the step matters more. A loop bench run at 2 ps on the cells of the CI run
(by hand, commit 25df526, whose loop is that of aecfa52) read 10.4 ps of phase
error, +1.3 ps of offset, -39.7 dBc of input spur, -71.8 dBc of reference spur, a
transistor step bandwidth of 36.26 MHz and a step error of 19.9%, against 11.3 ps,
+2.4 ps, -38.4 dBc, -55.4 dBc, 36.06 MHz and 20.5% at 4 ps in the CI run. At ff the
4 ps step therefore reads the lock and spur rows about 1 ps and 1.3 dB worse, and
model agreement 0.6 points worse, which then left that row unmet at ff. With the
pump fitted on a slice of the loop the row is met at ff by 9.1% (section 4.5).

A loop bench run at ff with only its reference changed to 400 MHz once stopped
with "timestep too small" at the cp_en source's branch, 11.6 ns after closing, when
every control was an ideal source with a 20 ps edge straight on the core's input.
With every control driven through 2 kOhm, the same case ran to its end (by hand on
a copy with F_IN at 400 MHz, commit 725a521): band 12, trim 32, 9.8% above the
target at closing, settled in 89 ns, 16.3 ps of phase error, -38.4 dBc of input
spur, 0.77 mW and a step error of 9.1%. The failing run was not repeated with the
ideal sources, so which of the edge or the missing source resistance caused it was
not isolated. With the supplies through the package, grid and decoupling as well,
the 400 MHz case at ff ran to its end again (loop bench by hand with
TILDAR_F_IN_MHZ=400, commit 853d7de, on the pump and ring of commit 9d06d94):
band 12, trim 32, 16.32 ps of phase error, +2.27 ps of static offset, -38.43 dBc of
input spur, -67.20 dBc of reference spur, 0.765 mW, a step error of 10.3% and a
model offset difference of 1.35 ps, in 113,044 time points and 1580 s of CPU.
On the faster head, the linear pump and the PFD with its cut pass path, the same
case at ff ran to its end as well (loop bench by hand with TILDAR_F_IN_MHZ=400,
commit 47a911a): band 12, trim 32, 9.7% above the target at closing, settled in
92 ns, 18.18 ps of phase error, -3.76 ps of static offset, -36.43 dBc of input
spur, -64.15 dBc of reference spur, 0.768 mW, a step error of 4.3% and a model
offset difference of 0.66 ps, in 113,000 time points and 920 s of CPU.

### 4.2 Ring start, supply pushing and band hold

Every band of the ring bench starts from the latched state with both sides of
every stage equal and p1 10 mV above n1, and one run starts from vco_en rising.
The half-strength cross-coupled inverters break the latch, and the ring reaches
full swing within 0.82 to 2.47 ns at every corner (ring bench, schematic, CI run),
and within 2.43 ns at the crossings of section 4.3. With vco_en low
the enable devices force p1 high and n1 low and the head is off.

The ring runs from a regulated head, as the original design's ring runs from a
regulated supply ("Low-Power Supply-Regulation Techniques for Ring Oscillators in
Phase-Locked Loops Using a Split-Tuned Architecture"). A replica PMOS of 8 fins
carries vrep over a 14.5 kOhm resistor plus the current of a 2-fin tuning device
on vctrl, degenerated by 9 kOhm. A symmetric amplifier drives the gates of the
replica and of the 84-fin head so that the replica's drain sits at the head
voltage, and the head then carries 10.5 times the replica current whatever vdd
is. Every node that sets the current is referred to vss, so the ring's current
ignores vdd, and the ring stages are slvt so that the head sits at 0.33 to 0.45 V
and keeps 70 mV or more across the head device at 0.632 V. The first output
inverters run from the head, so no ring node sees a device at vdd, and they are
coupled by 20 fF into vdd inverters biased at their own threshold. A start-up
detector pulls the head gates down until the head passes about 0.25 V.

At fixed vctrl and band the ring now moves 0.48, 0.69 and 0.46% for a 5% supply
step at tt, ss and ff (drift bench, schematic, CI run), against 6.5 to 6.9% for
the former ring, whose fixed share of the V-to-I reference was gated from vdd.
Because the current is set by a resistor and the ring's own voltage, the ring at
fixed vctrl moves only 0.4 to 2.4% from -40 to 125 °C (runs by hand at tt, bands
0 and 15, schematic). Kvco/f lies between 1.14 and 1.38 /V at the corners (ring
bench, CI run). Each attempt at the pushing row is listed in `doc/failures.rst`,
section 3.

The drift bench chooses the band for 2.5 and 5.0 GHz at each corner of
temperature (-40 and 125 °C) and supply (0.665 and 0.735 V) as the logic would, and
finds the room left at the other three. It reads 9.27%, 6.60% and 4.52% at tt, ss
and ff (drift bench, schematic, CI run). At tt and ff the binding case is a 2.5 GHz
band chosen at -40 °C and 0.665 V and held at 125 °C and 0.735 V (band 9 spans
2.27 to 3.20 GHz there at tt, band 15 2.39 to 3.35 GHz at ff); at ss it is the 5.0 GHz band chosen at -40 °C and
0.665 V and held at 125 °C and 0.665 V (band 1 spans 4.12 to 5.33 GHz).

### 4.3 Crossings

Each block's shortest bench was run once outside CI at the crossings that the
ranges allow. The ring figures come from commit ba29673 (`signoff sim` with `--at`),
the output buffer figures, driven by that ring, from commit b5d3f7b, the bias
figures from commit 6f37bba, the PFD and pump figures from commit d604a38, and the
doubler, divider and filter figures from commit dcb1f50 (schematic). No block
stopped working at a crossing.

| Bench | ss, -40 °C, 0.665 V | ff, 125 °C, 0.665 V | ss, R and C x0.8 | ff, R and C x1.2 |
|---|---|---|---|---|
| ring: fmin to fmax (GHz), overlap, start | 1.12 to 6.76, 9.4%, 2.43 ns | 2.36 to 9.24, 14.9%, 1.14 ns | 2.18 to 8.10, 4.4%, 1.41 ns | 1.18 to 8.08, 30.1%, 2.00 ns |
| ring: Kvco/f (/V) | 1.30 to 1.39 | 1.17 to 1.26 | 0.74 to 0.83 | 1.54 to 1.66 |
| bias: icp (µA), presets (V) | 7.93, 0.248 / 0.294 / 0.340 | 21.2, 0.217 / 0.295 / 0.376 | 20.0, 0.225 / 0.298 / 0.378 | 9.06, 0.270 / 0.323 / 0.373 |
| pump at code 63: mismatch, flatness | 0.75%, 0.42% | 3.11%, 2.80% | 4.51%, 3.42% | 1.19%, 0.63% |
| PFD: reset (ps), gain at ±2 ps | 40.6 to 41.0, 0.97 to 1.03 | 33.3 to 35.3, 0.96 | 48.8 to 49.1, 0.93 to 0.95 | 26.5 to 27.4, 0.95 to 1.03 |
| doubler: pulses (ps), skew (ps) | 65.4 / 65.3, 1.19 | 52.7 / 52.7, 0.81 | as ss | as ff |
| divider: ratios, periods | 4, pass | 4, pass | as ss | as ff |
| filter: settling (ns) | 5.83 | 2.55 | 3.63 | 3.97 |
| output buffer: duty, swing | 48.1%, within 0.93% | 49.6%, within 0.82% | 46.8% (unmet), within 1.60% | 50.3%, within 1.10% |

The doubler and divider hold no resistor or capacitor, so their R and C crossings
equal the ss and ff corners. The ring's current is vrep over a resistor, so its
frequency and its tuning share follow R. At ff with R and C x1.2 Kvco/f (1.66 /V)
misses the plan's 1.5 /V, and at ss with R and C x0.8 bands 0 and 1 overlap by
4.4% against the 5% of band_overlap. Both are listed in `signoff/pending`
(ring_crossing_rc). At ss with R and C x0.8 the ring-driven clk_out duty is 46.8%
against 47 to 53% (outbuf_duty_crossing). At ff, 125 °C and 0.665 V the low preset is
17 mV above the window bottom, and the bias current at icp (21.2 µA) lies outside
the 7.5 to 17.5 µA that the bias row holds at the corners. The pump runs at its
highest code there within its rows.

### 4.4 Control logic

The control logic runs at ref_in/2 from its own divide-by-2. After reset it starts
the bias, raises vco_en and waits for an fb16 edge, with two retries before it raises
ring_fail. It then searches the band at the middle preset, counts the neighbour on
the other side of the target, counts fb at the low and high presets over 160 logic
cycles each, and sets the trim as round(3294 / D), clipped to 1 to 63. The gain
window on the far side of the target from the band's middle count comes last, the
filter parks C1 at the selected preset, and the loop closes from there as cal_en
falls and cp_en rises. A loop whose pump or PFD is dead therefore stays half a
preset span or more off the target. Lock is judged on the difference between the fb
count and four times the logic-cycle count, run on across windows of 32, and rises 3
cycles after the test passes. The fb count comes from two Gray counters on opposite
fb16 edges, extended by the second divider's stage code.

Every reference outage is seen, by a logic cycle whose count advance is stretched or
by the fb16-domain watchdog, whose ref_lost flag is released only by the logic's
acknowledge, and every outage recalibrates. Overrides are taken in only when a
calibration starts, and the RECAL bit of CONTROL starts one, from the failed states
too. Three acquisition time-outs or drift losses in one band raise search_fail. A
ring pinned at its window end just short of a target beyond the ss window can still
assert lock for a few windows before each of those misses (reach_pinned_lock in
`signoff/pending`). The states, registers, rules and the clocks for the constraints
are in `doc/logic.rst`, and the review that led to these rules in
`doc/design_review.rst`, section 6.

The logic bench (bench `logic`) builds the RTL into ngspice's d_cosim with
Verilator, runs twenty cases around the model at the typical corner's fit in
fourteen model runs, and the Icarus reset test. Cases that can share a run are
judged on it up to their own events (lock_625 with reference_loss and
outage_locked, outage_gain with slow_ring, dead_pump with gain_low, stage_late with
gain_high, dead_pfd with dead_pump_band4), every dead run holds both the pump and
the PFD dead, and a run that stops before its case is decided fails it. The results
are listed below (logic bench, model at tt, CI run at commit 1b9a29b).

| Case | What it checks | Result |
|---|---|---|
| lock_625, lock_312 | search, neighbour, trim, lock time | band 2 and 10, trim 30, lock at 2.06 and 4.12 µs |
| range_150 | reference below the ring's reach | search_fail, no lock |
| range_700 | reach test just above the range | lock expected from the fit and reached (band 1) |
| dead_pump_band3, 4, 5, 7 and dead_pfd | dead loop at a band's middle-preset reference (560.5, 501.4, 453.5, 380.8 and 501.4 MHz) | closed from the high preset, lock never asserted over 4.3 lock windows |
| dead_pump | dead loop at 625 MHz | closed from the high preset, lock never asserted |
| slow_ring | lock on the running count difference, ring 1% slow from lock | lock held 0.71 µs, then cleared, a second closing and lock again 7.41 µs into the run |
| reference_loss | fb16-domain watchdog | lock cleared 100 ns after the reference stops (bound 110 ns) |
| outage_gain, outage_locked | every outage recalibrates | 1 µs in GAIN_HIGH and 2 µs in lock: fresh search, no lock until the next closing, band 2 and trim 30, lock again 2.08 µs after the reference returns |
| gain_low, gain_middle, gain_high | gain count and trim at 0.6, 0.8 and 1.5 /V | D 47.9, 63.9 and 119.8, trim 63, 52 and 27 against rules 63, 51 and 27 |
| stage_half, stage_late | two Gray counters, 0.5 and 0.9 fb periods of stage delay | band 2, lock at 2.07 µs |
| ring_dead | vco_en retries | three tries, then ring_fail |
| Icarus reset test | unknown outputs | 0 |

Every case passed (failures 0). The model bench adds a dead-pump run at ss at band
4's middle-preset reference (367.1 MHz, row dead_loop_lock), which never locks. The
bench took 490 s of CPU in that run (5 to 85 s a run), against the 3 minutes of the
plan's table (logic_bench_cost in `signoff/pending`), and 1490 s with twenty runs in
the CI run at commit 6c77647.

pytest runs the logic around an ideal ring in Icarus (`tests/cases/logic/loop_tb.sv`)
in further cases: dead loops at four band middles, a ring slowing 1% after lock,
outages of 5 ns, 1 µs and 2 µs in GAIN_HIGH and in lock, an override written in
GAIN_HIGH followed by RECAL, and targets just inside and outside the reach with the
typical and the ss window. Three deliberate mutations of the RTL
(`tests/cases/logic/mutations/`: the drift test removed, ref_lost released before
the logic has seen it, an override taken at once) must each make one of these cases
fail, and do.

The 700 MHz reference locks at the typical corner (band 1), so a reference just
above the range that the ring still reaches locks without a flag. The RTL is lint
clean under Verilator with -Wall and synthesises in Yosys, both run by pytest.

### 4.5 Behavioural model

The model is a behavioural loop written as plain ngspice decks under `model/`,
whose every parameter is fitted at its corner by short runs of the corner's cells.
The loop from the reference to fb is `model/loop.sp`, and three top decks use it:
`cold_start.sp` (the loop with tildar_ctrl in d_cosim, from reset),
`phase_step.sp` (held controls and a stepped reference) and `open_loop.sp` (the
linear loop gain in .ac). The fit runs are `fit_network.sp`, `fit_ring.sp`,
`fit_slice.sp` and `fit_tuning.sp`, and `check_pump.sp` reads the
transistor pump at a lock point. Every run has a folder of its own, holding a
`params.inc` of `.param` lines (and a `reference.inc` of reference edges or a
`steps.inc` of the ring's band and vctrl steps where a run has them) that
`tildar/model.py` writes, marked as generated. The bench
cases (dead pump or PFD, ring held dead or slowed, reference gaps, tracking held
off) are `.param` switches of the same decks. Python runs the decks and reads
their waves and logs, makes the fits and prints the figures.

| Part | Model | Fitted from |
|---|---|---|
| Ring | Verilog-A oscillator compiled by OpenVAF; period linear in the band code and quadratic in vctrl, times a scale of each band and its slope in vctrl, start delay | one run each of bands 0 and 15 stepped through the three presets, then one run for each lock band: the band at the middle preset and at the vctrl of its target, and its two neighbours at the middle preset |
| Tuning path | one pole and a delay between vctrl and the oscillator's tuning input, in the open loop and in the transient loop | a 5 mV vctrl step on the transistor ring with its loads, driven through the filter's R, at the band and vctrl that the fit predicts for 5.0 GHz, against the same run without the step |
| Doubler, PFD, dividers | XSPICE gates and flip-flops with the measured delays and pulse widths | the first charge run of the slice of the loop: the PFD on its lead cycles at zero error, the doubler and the second divider (clocked by fb) on every cycle; at tt these read within 0.6 ps of a former run of their own, and the second divider's stage delay 1.5 ps less, since fb now clocks it in place of a buffered source (model bench at tt, signoff sim before commit 37a6a76) |
| Pump | B-source of the DC current against code and vctrl, scaled by the age of each pulse; with tracking on the 12 swept points joined by straight lines, with it off a quadratic | pump sweeps at code 32, 16 and 63, and a slice of the loop (doubler from 500 Ohm, PFD with fb from tildar_div4, pump at trim 30 with tracking on, tildar_lpf in loop mode) at 13 phase errors from -30 to +30 ps |
| Filter | R, C1 and C2 with the vctrl parasitic, park switch, preset buffer resistance and the three presets | small-signal runs of the filter, pump and ring on vctrl |
| Logic | tildar_ctrl through d_cosim | the RTL |

The pump's charge per picosecond of phase error changes as a pulse grows, which
changes the response to a large step, so the model scales each branch by the age
of its pulse. The charge is read on a slice of the loop: one run places each
reference edge so that fb lags ref2 by -30 to +30 ps in 5 ps steps, after 4
cycles at zero error, at a 2 ps step. Against a 1 ps step the 2 ps step moved the
settled offset by 0.015 ps and the small-signal charge gain by 0.3% for half the
time points, and 4 ps moved the gain by 5% (slice runs by hand at tt on the cells
of commit 7418b44). Beyond 30 ps each side's last slope holds; from 30 to 45 ps
the slope had stayed within 6% of the one from 25 to 30 ps (same runs). The run starts from an operating point with vctrl and C1 at
the middle preset, both PFD flip-flops reset and both dividers set, so that the
first ref2 edge meets the first fb rise. Each error is held two cycles and the second is read,
because the first cycle after a change of sign carries up to 90 aC more or less
(ff, slice run by hand), while in a step response the error moves slowly. The curve is kept as measured, up and down each on the knots of its own errors
(ten knots a side at most, the shorter side padded with its last value). On the up
side it dipped to 0.22, 0.30 and 0.35 of the DC current at about 15, 20 and 28 ps of
error at ff, tt and ss on the cells of commit 6c77647, because the 48-fin output
switch coupled charge onto vctrl at each edge and the PFD's reset came earlier the
longer up had been high. With the 24-fin switches, their cancel devices and the
PFD's cut pass path, the least 5 ps slope from -30 to +30 ps is 0.909, 0.907 and
0.869 of the mean slope there at tt, ss and ff (slice runs by hand on the cells
of commit aad485a, schematic), and the model bench prints it as the project's
row pump_charge_slope (0.7 or more). The slice's charge
at zero error sets the up and down shares before the reset width, so that the
model settles where the transistors do. The open loop takes the small-signal charge gain: the mean of the local 5 ps
slopes at the settled offset (where the slice's net charge crosses zero) plus and
minus the locked swing that the 49% duty gives, ±8 ps at 625 MHz and ±16 ps at
312.5 MHz. The ring's tuning path is fitted as one pole and a delay from a 5 mV
vctrl step on the transistor ring at the 5.0 GHz band, and both the open loop and
the transient loop carry it; in loop.sp the delay is a second pole of the same
time constant, whose phase at the crossover lies within 0.01° of the delay's. At
the 2.5 GHz band the pole read 7% and 10% lower at tt and ss (runs by hand at
commit af12d67), which costs under 0.4° at that end's crossover, so only the
5.0 GHz band is fitted. The slice's alignment run and its two charge runs cost 191, 173 and
179 s of CPU at tt, ss and ff, against 497, 481 and 418 s when they started from a
supply ramp with a 20-cycle lead (slice runs by hand on the cells of commit
ab37933, two processes). The charges of both forms agree within 0.8 aC at tt and
0.5 aC at ff. At ss the zero-error charge reads 120.8 aC against 114.2 aC, and a
24-cycle lead gives 128.1 aC, because the replica amplifier follows the mean of
vctrl, which the lead's net charge lifts by about 0.9 mV over a time constant of
about 3.7 ns; the former slice was not settled there either. Earlier
forms of the pump model and their results are listed in `doc/failures.rst`,
section 3.

The model bench (bench `model`) cold-starts the loop with the logic from reset at
312.5 and 625 MHz, and reads bandwidth and phase margin from the open-loop gain in
.ac at the operating point that each cold start reaches, with the PFD's half-period
sampling delay and the fitted loop delay. Its results are listed below (model bench,
CI run at commit c57602c). The open loop carries the tuning pole and delay fitted at
the corner (2430 MHz and 14.7 ps at tt, 1471 MHz and 27.4 ps at ss, 3055 MHz and
0 ps at ff; 1510 MHz and 29.3 ps at ss at commit 30a22e9, before the ring decks'
abstol of 100 pA) and the small-signal charge gain.

| Corner | 2.5 GHz: band, trim, vctrl (V) | Lock time (µs) | fc/fref2 | Phase margin | 5.0 GHz: band, trim, vctrl (V) | Lock time (µs) | fc/fref2 | Phase margin |
|---|---|---|---|---|---|---|---|---|
| tt | 10, 31, 0.320 | 4.12 | 0.0361 | 66.8° | 2, 27, 0.292 | 2.06 | 0.0346 | 67.0° |
| ss | 6, 25, 0.329 | 4.33 | 0.0419 | 66.2° | 1, 31, 0.359 | 2.30 | 0.0447 | 58.3° |
| ff | 15, 29, 0.243 | 3.86 | 0.0282 | 60.5° | 5, 31, 0.301 | 2.06 | 0.0327 | 67.7° |

The rows limit lock time to 5 µs, fc/fref2 to 0.025 to 0.05 and phase margin to 55°
or more. The bench took 431, 442 and 449 s of CPU at tt, ss and ff with its own fit
(same run), against 603, 613 and 624 s in the CI run at commit 30a22e9. The small-signal charge gain at the end points is 0.87, 0.90 and 0.84 of the
DC current at 625 MHz and 0.84, 0.90 and 0.78 at 312.5 MHz at tt, ss and ff (same
run). Against the fit through bands 0 and 15 alone (CI run at commit 7ef877b) the
trims at the end points moved by up to 3 codes, and the bandwidths by up to 0.0022
of fref2, because the trim rule now reads the ring's gain at its own band. A cold start that
holds no lock by the end of its run prints the run's length as its lock time and
the margins at the point reached, so that a planted fault which stops the loop
from locking is still judged on its bandwidth.

The fit through bands 0 and 15 alone read the ring 0.7 to 1.7% fast at the 5.0 GHz
band (the unstepped tuning run at tt, ss and ff, CI run at commit 7ef877b), and at ff
the 2.5 GHz cold start locks in band 15 below the lowest preset. The fit therefore
measures each lock band again. The band that the search takes for each target at
the middle preset is run at the middle preset and at the vctrl that gives the
target, and its neighbours at the middle preset, all as segments of one ring run
that steps band and vctrl and reads three periods 1 ns after each step. Each
measured band gets a period scale and, from its second point, a slope of that
scale in vctrl, and bands between measured ones take straight lines between
their scales. After both cold starts the bench runs the transistor ring at each
end point's band and vctrl, and the transistor pump at its trim and vctrl with
tracking on, and prints the model's figures beside them (rows model_ring_at_lock,
0.5% at most, and model_pump_at_lock, 1% at most). The figures are given below.

The figures come from the CI run at commit c57602c (model bench; the model against a transistor run of the corner's cells).

| Corner | End | Band, trim, vctrl (V) | Ring (GHz), model and transistors | Up current (µA), model and transistors | Down current (µA), model and transistors |
|---|---|---|---|---|---|
| tt | 2.5 GHz | 10, 31, 0.320 | 2.4933, 2.4955 (-0.09%) | 39.180, 39.146 (+0.09%) | 39.265, 39.232 (+0.09%) |
| tt | 5.0 GHz | 2, 27, 0.292 | 4.9951, 4.9958 (-0.01%) | 32.868, 32.902 (-0.10%) | 32.881, 32.922 (-0.13%) |
| ss | 2.5 GHz | 6, 25, 0.329 | 2.4935, 2.4956 (-0.08%) | 34.687, 34.863 (-0.51%) | 34.934, 35.113 (-0.51%) |
| ss | 5.0 GHz | 1, 31, 0.359 | 4.9947, 4.9928 (+0.04%) | 44.322, 44.356 (-0.08%) | 44.810, 44.834 (-0.05%) |
| ff | 2.5 GHz | 15, 29, 0.243 | 2.4952, 2.4962 (-0.04%) | 33.825, 33.697 (+0.38%) | 33.709, 33.585 (+0.37%) |
| ff | 5.0 GHz | 5, 31, 0.301 | 4.9948, 4.9925 (+0.05%) | 39.774, 39.798 (-0.06%) | 39.773, 39.798 (-0.06%) |

The loop bench runs the model on its own 30 ps reference step at its band, trim and
settled vctrl and compares the two responses (row model_agreement), both timed from their first stepped ref2 edge. It read
3.2%, 5.2% and 4.0% at tt, ss and ff (loop bench, CI run at commit c57602c), with
fitted bandwidths of 52.2 and 52.2 MHz at tt, 60.5 and 60.9 MHz at ss and 47.6 and
47.8 MHz at ff (transistors, model). The model's settled offset lies 0.02, 1.73 and
0.51 ps from the transistors' static offset (row model_offset_agreement, 5 ps at
most). At commit 30a22e9, with the transistor step followed for 64 input cycles
from the end of a 64-cycle window, the rows read 2.0%, 3.4% and 3.4% and 0.48,
0.60 and 0.28 ps (section 4.1). With the fit through bands 0 and 15 alone the row read 5.5%, 3.4% and 3.1%
(CI run at commit 7ef877b). The model's step run is held to a fixed 1 ps step, because at its free
step one fb edge once came 10.5 ps late and moved the row at tt to 14.6% (CI run
at commit 1b9a29b, `doc/failures.rst`, section 4). With the former pump fit the row read 13.5%, 19.4% and 20.5% (CI run at
commit 6c77647); the attempts are listed in `doc/failures.rst`, section 3.

The loop bench was also run at every corner with only its reference changed to
312.5 MHz (2.5 GHz out), outside CI, on the cells of the CI run (`signoff sim`
with TILDAR_F_IN_MHZ=312.5 by hand at commits eb08d2a for tt and ff and 23f260d
for ss, schematic and model). The table below lists the runs.

| Corner | Band, trim | Middle preset over 2.5 GHz | Settled vctrl (V) | Phase error (ps) | Input spur (dBc) | Static offset, model offset (ps) | fc transistors, model (MHz) | Model agreement | Power (mW) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10, 31 | -2.2% | 0.322 | 22.0 | -36.8 | -3.8, -4.6 | 28.0, 26.4 | 5.8% | 0.607 |
| ss | 5, 25 | +5.4% | 0.256 | 24.0 | -39.2 | -6.4, -7.5 | 27.3, 25.5 | 6.4% | 0.467 |
| ff | 15, 28 | +13.0% | 0.244 | 19.2 | -40.1 | -1.7, -4.4 | 17.3, 20.3 | 17.3% | 0.667 |

At 312.5 MHz the 49% duty moves every second doubler pulse by 32 ps, so the
phase error alternates by about ±16 ps and the worst error lies 3 to 6 ps under
the 25 ps of the lock rows, which are judged at 625 MHz. The low end has little
room at ff. There the slowest band runs 13% above 2.5 GHz at its middle preset
and the loop settles 44 mV above the window's bottom (0.20 V), where the ring's
gain is lowest, so the transistor bandwidth falls to 17.3 MHz (fref2/36) and
the model, whose ring was then fitted from bands 0 and 15 only (M3 in
`doc/design_review.rst`, since mended), read 17% more. More capacitance on the band bank's
most significant bit, or a fifth bank bit, would move band 15 down by the 13%
and leave the 2.5 GHz point near the middle of its window at every corner.

The cold start at tt is shown in `doc/plots/coldstart_tt.png` (model bench at tt,
CI run at commit 5a651e7, drawn by `tildar/coldplot.py`).

![Cold start at tt](doc/plots/coldstart_tt.png)

### 4.6 Noise budget

Random jitter is an estimate, because ngspice has no periodic noise analysis and its
devices are silent in transient. The noise bench (`tildar/noisebench.py`, bench
`noise`, ss only) builds it from simulated sensitivities and device noise, and
`tildar/budget.py` combines the sources through the loop's transfer functions. No
transient noise source is used, and no noiseless transient stands in for jitter.

The bench first fits the model at the corner (`tildar/model.py`) and calibrates as
the logic does: band search at the fitted middle preset, then trim = TRIM_CONSTANT
divided by the gain count difference, from `rtl/tildar_pkg.sv`. vctrl is then set
on the ring itself (with its divider and output buffer as loads) by secant steps
to 5.0 GHz, and Kvco is read from the last two ring runs. Pump current, R, C1, C2
and the loop delay come from the fit, with N = 4 from ref2 to the output and the
PFD's sampling taken as half a ref2 period of delay.

The ring's impulse sensitivity comes from one transient with 32 charge kicks, 6
each into p2, n2, p4, n4 and vhead, and two kicks of twice the charge into p2. A
stage node's kick is 2% of its charge swing (C·V from an .ac of the held node), and
vhead's moves it by 2 mV. Stages 1 to 3 share one curve, pooled from p2 and n2,
because they are the same cell with the same loads (stage 1 adds only its enable
stacks, which are held on). Stage 4 also drives the output stages and has its own
curve. The shift of each kick is fitted by least squares to the rising edges of
all eight ring nodes, leaving out the 5 periods after each kick, in which the
regulated head recovers. Device noise comes from .noise at 12 states over one
cycle, each with every node held at its transient value, so that each probe reads
the short-circuit current of its own devices. For vhead the head and its replica
loop solve their own bias and vhead is shorted for AC. Each density is split into
white and flicker parts (S = W + F/f) and combined with the sensitivity over the
cycle, the white part as the mean of h²·W and the flicker part as the square of
the mean of h·√F.

The pump is run at its trim code with tracking on and vctrl held at the lock
value, with both switches on and with both off. Its noise reaches vctrl only while
a switch conducts, so the white part is weighted by the on-time share (0.061,
from the fitted reset pulse) and the flicker part by its square. The filter's
noise comes from .noise of `tildar_lpf` in loop mode and reads 4kT/R within 1%.
The doubler, PFD and first divider are estimated through their edge slopes: every
node of the block that switches between the input edge and the output edge is
frozen at its own crossing, and its noise charge over the 20 to 80% transition is
divided by the current that moves it. Nodes beside the signal path count too, so
this part errs high.

Every run of the bench is one of the plain decks `benches/noise_timing.sp`,
`noise_kicks.sp`, `noise_frozen.sp`, `noise_frozen_head.sp`, `noise_path.sp` and
`noise_pump.sp`, on the shared circuits `benches/noise_ring_circuit.sp` and
`noise_path_circuit.sp`. It runs in a folder of its own under `noise/`, beside the
`params.inc`, held sources, kicks and .noise commands that the bench writes for
it, so that `ngspice -b` on the deck in that folder runs it again by hand.

The estimate at ss is listed below (noise bench, `signoff sim
signoff/tildar.toml noise --corner ss` at commit b8f3ded, 505 s of CPU).
L(f) of the output is integrated from 10 kHz to 100 MHz at 5.0 GHz over both
sidebands.

| Figure | Value |
|---|---|
| Band, trim, vctrl | 1, 31, 0.358 V |
| Ring frequency, Kvco | 4.997 GHz, 5.94 GHz/V |
| Pump current, tracking on and off | 38.8 µA, 36.6 µA |
| R, C1, C2 (fit) | 6.19 kΩ, 8.64 pF, 136 fF |
| Loop bandwidth, tracking on and off | 53.9 MHz, 51.0 MHz |
| Stage node Γ, rms and DC (p2, p4) | 1.07 and 0.58, 1.07 and 0.51 |
| vhead sensitivity | 0.068 rad/fC, flat over the cycle |
| Free-running ring at 1 MHz | -69.9 dBc/Hz, flicker corner 1.8 MHz |
| Random jitter, tracking on (estimate) | 1.74 ps rms |
| Random jitter, tracking off (estimate) | 1.79 ps rms |

Each source's share of the jitter variance is given below (same run).

| Source | Share |
|---|---|
| Ring, thermal | 72.1% |
| Ring, flicker | 5.1% |
| Pump | 6.1% |
| Filter resistor | 4.2% |
| Doubler, PFD and divider | 12.5% |

The ring's thermal noise dominates, and 72% of it comes from the regulated head:
the head's channel noise and its replica loop's noise land on vhead, to which the
ring's phase is sensitive over the whole cycle. Without the vhead term the estimate
would be 1.15 ps. The loop's 54 MHz bandwidth removes most of the ring's flicker
noise. The stage-node curves are sampled at 12 phases, and the two kicks of twice
the charge differ from the pooled curve by up to 24% of its peak, which includes
the curve's interpolation error. The stage nodes carry 28% of the ring's white
noise, so this error moves the total by about 10%.

The same bench at tt gives 2.60 ps rms (estimate, `signoff sim
signoff/tildar.toml noise --corner tt` at commit b8f3ded, 472 s of CPU, recorded
and not judged), with ring thermal noise at 90.6% of the variance. The figure
rises from ss to tt because the head's noise on vhead rises. vhead's sensitivity
is 0.096 rad/fC at tt against 0.068 at ss, and its white term is 3.3 times as
large, while the loop bandwidth is 49.5 MHz. Without the vhead term the estimate
would be 1.06 ps at tt and 1.15 ps at ss.

The bench runs at another reference when `TILDAR_NOISE_F_IN_MHZ` gives it in MHz
(312.5 to 625, default 625, the sign-off case). Band, trim and vctrl are then
chosen for 8 times that reference as above, and the reference path run and its
read windows follow the input period. The bench also prints the model's phase
margin and crossover at the ring's lock vctrl, with tracking on and off, from the
open-loop .ac of `tildar/model.py` read as the model bench reads its margins. Both
ends at ss are listed below (noise bench, `signoff sim signoff/tildar.toml noise
--corner ss` at commit 8f26ad8, the corner's fit already in the store). The
5.0 GHz column is read on the present cells, and the table above comes from
commit b8f3ded and was not read again.

| Figure | 625 MHz in, 5.0 GHz out | 312.5 MHz in, 2.5 GHz out |
|---|---|---|
| Band, trim, vctrl | 1, 30, 0.358 V | 5, 25, 0.253 V |
| Loop bandwidth, tracking on and off | 54.5 MHz, 51.6 MHz | 23.8 MHz, 24.6 MHz |
| Model crossover, tracking on and off | 53.2 MHz, 50.3 MHz | 22.8 MHz, 23.6 MHz |
| Model phase margin, tracking on and off | 59.5°, 60.7° | 67.5°, 67.2° |
| Random jitter, tracking on and off (estimate) | 2.26 ps, 2.32 ps rms | 2.16 ps, 2.13 ps rms |
| CPU | 239 s | 437 s |

At 2.5 GHz the ring's sensitivity is measured less well than at 5.0 GHz. The kick
fit leaves a residual of 154 fs against 36 fs, and the two kicks of twice the
charge differ from the pooled p2 and n2 curve by 68% of its peak against 24%. The
stage nodes carry 79% of the ring's white noise there, so the 2.5 GHz estimate has
the larger error. Both ends take the tuning pole fitted at 5.0 GHz (section 4.5).

The CI run at commit 7ef877b read the same 5.0 GHz figures as commit 8f26ad8 (2.26 ps
rms with tracking on, 2.32 ps rms off, estimates; 276 s of CPU with the corner's fit
made by another bench). The estimate rose from 1.74 to 2.26 ps rms between the cells
of commit b8f3ded and the present ones (faster head, new pump and PFD). The shares
of the table above belong to the earlier cells and were not read again. The output phase
noise by source is shown in `doc/plots/phase_noise_ss.png` (noise bench at ss, CI
run at commit b347f87, drawn by `tildar/noiseplot.py`).

![Output phase noise at ss](doc/plots/phase_noise_ss.png)

### 4.7 Static phase error under mismatch

The offset bench (bench `offset`, `tildar/offsetbench.py`) closes the doubler, PFD,
pump, filter and bias on transistors with a behavioural stand-in for the ring and
first divider. The stand-in integrates phase with the ring's gain at the corner and
drives the first divider's output inverters, and fb is loaded by the second
divider's clock input. The gain comes from the corner's own ring runs in the band
and at the trim that the logic would choose for 5 GHz from 625 MHz. Every device of
the five transistor cells gets a `delvtrand` drawn with σ = 15 mV/√nfin, from 30
fixed seeds (numpy's generator seeded 1 to 30, in netlist order). A check run shows
that 30 mV of `delvtrand` moves the gate voltage at constant current by 30.000 mV
for both device kinds. The figure is the largest magnitude over the seeds,
untrimmed.

Each seed takes two runs. Half of the seeds share one ngspice process, and their
draws are set by `alter` before each run. Every run is a plain deck under `benches/`
whose name begins with `offset_`, run in a folder of its own beside the include
files that the bench writes for it, so that `ngspice -b` on that deck runs it again
there by hand. The loop runs take their supply groups and control drive from
`benches/supply_drive.inc`, which `benches/loop.sp` includes as well.

1. The open run holds the stand-in at 5 GHz, with fb 30 ps early for two input
   cycles and 30 ps late for two. The charge that C1 and C2 take in the second
   cycle of each half, against its measured phase, gives the pump gain and the
   phase of zero charge.
2. The closed run starts at that phase, with vctrl and C1 at the lock voltage. The
   phase error of its second input cycle (the ref2 rises after both reference
   edges, so that the 49% duty cancels) is moved by the charge that the pump still
   delivers in that cycle over the pump gain. A seed that lands more than 5 ps from
   its start is run again from the corrected phase.

The open run alone misses by up to 5 ps, because the replica amplifier follows the
I·R1 step of vctrl in 2 to 3 ns. The closed run with its charge correction agrees
with runs of the first form of the bench, which settled each seed from the nominal
lock through 40 input cycles, as listed below (tt, cells of commit d3c8998; the
240 ns runs were made by hand on that bench's decks).

| Seed | First form, 64 ns (ps) | First form, 240 ns (ps) | This bench, two measured cycles (ps) |
|---|---|---|---|
| 3 | 4.56 | | 4.59 |
| 7 | -14.56 | -14.27 | -14.31 |
| 12 | 19.02 | | 18.50 |
| 26 | 48.85 | 46.93 | 46.51 |

The first form cost 49 to 54 s of CPU a seed. This bench, with one measured cycle,
costs 390 to 550 s a corner for all 30 seeds, with the machine shared.

The contributors were found by drawing the mismatch of one device group at a time
for the three seeds furthest from zero, on the cells of commit d3c8998 at tt. The
results are listed below. The nominal error is 0.65 ps, and the pump gain is 57 µA
(charge per second of phase error) unless given.

| Group | Devices | Seed 26 (ps) | Seed 20 (ps) | Seed 7 (ps) |
|---|---|---|---|---|
| Every device | 219 | 46.5 | 31.8 | -14.3 |
| Pump replica amplifier and its bias | 11 | 27.2 | 15.4 | -17.0 |
| Bias cell | 17 | 4.3 (gain 33 µA) | 5.0 (gain 31 µA) | -0.5 (gain 80 µA) |
| Pump mirrors, source and sink | 12 | -1.9 | -2.4 | -0.6 |
| Pump trim DAC | 25 | 0.6 | 1.1 | 0.7 |
| Pump tracking pairs | 13 | 0.8 | 0.5 | 0.5 |
| Pump switches | 4 | 0.6 | 0.7 | 0.6 |
| PFD up path, dn path, reset | 16, 16, 10 | 0.4 to 0.7 | 1.0 to 1.4 | 0.4 to 1.0 |
| Doubler | 38 | 0.7 | 0.8 | 0.5 |
| Filter | 57 | 0.7 | 0.7 | 0.6 |

The replica amplifier's offset holds the dummy node off vctrl, and src_p and src_n
then move by that offset at every switch, which gives about 0.8 ps a mV at the
nominal pump current. The bias cell's 2-fin mirrors set the pump current within
about ±40%, and the offset's effect grows as the current falls (seed 26: 27 ps at
the nominal current, 46.5 ps with the bias mismatch). The input pair of the
amplifier is now three stacked 10-fin devices a side, and its loads are 16-fin
stacks. Wider single devices gave the same area but lowered Vsg, and Nhold then
lost its gate drive at ss (pump_dummy_hold 68.6 mV with a 64-fin pair). Wider
mirrors in the bias cell reduced the error too (12.0 ps at tt), but they moved the
bias current and the preset step to 177 mV at ss, against 160 mV, and were taken
out. The attempts are listed in `doc/failures.rst`.

The bench runs both ends of the range, 625 MHz in for 5.0 GHz out and 312.5 MHz in
for 2.5 GHz out, each at the band and trim that the search picks there, and prints
each seed's dummy-to-vctrl offset, up-to-down current mismatch and pump gain at
its lock point beside its error. The figures are listed below (offset bench,
schematic, CI run at commit c57602c, and two runs by hand at ff with other seeds).

| Corner, seeds | 5.0 GHz: worst (seed), mean, sigma | 2.5 GHz: worst (seed), mean, sigma | Run |
|---|---|---|---|
| tt, 1 to 30 | 13.9 ps (19), -2.7, 6.0 ps | 14.5 ps (4), -2.7, 6.4 ps | CI, 1208 s of CPU |
| ss, 1 to 30 | 14.8 ps (4), -5.4, 4.6 ps | 15.6 ps (19), -5.4, 5.3 ps | CI, 1099 s of CPU |
| ff, 1 to 30 | 13.1 ps (6), -1.0, 6.7 ps | 18.9 ps (6), +0.1, 8.2 ps | CI, 1620 s of CPU |
| ff, 31 to 90 | 20.1 ps (79), -1.6, 6.9 ps | 23.0 ps (47), -0.7, 8.1 ps | TILDAR_OFFSET_SEEDS=31-90, commit eb08d2a |
| ff, 101 to 130 | 8.6 ps (127), -1.3, 4.7 ps | 11.5 ps (115), -0.1, 5.8 ps | TILDAR_OFFSET_SEEDS=101-130, commit 238d0e8 |

Both rows hold at every corner and on the 90 further seeds at ff, the 2.5 GHz end
with 2 ps to spare on seed 47. On the pump and PFD before the charge curve was
made linear, the 2.5 GHz end at ff read 26.09 ps and seeds 101 to 130 read
50.95 ps (seed 123, pump gain 9.1 µA at its lock point), where a seed's offset fell
in the flat part of the charge curve (`doc/failures.rst`, section 11). At ff,
gmin stepping leaves about a quarter of the runs without an operating point at the
second divider's nodes, and those runs are solved alone by direct iteration.

### 4.8 Planted faults

The four faults are built, each as a patch under `tests/faults/` and a [[fault]]
of the sign-off run, which applies it to a copy of the project and reruns the
bench of its row. The faults and the figures that catch them are listed below.

| Patch | Slip | Row and bench | Figure in the faulted copy |
|---|---|---|---|
| pump_reference_half | pump reference diode at 8 fins instead of 16, so Icp nearly doubles at every trim code | bandwidth_high, model, every corner | 0.0726, 0.0769 and 0.0677 of fref2 at tt, ss and ff, against 0.05 at most (model) |
| pump_copy_full | sink-side copy of the DAC current at 64 fins instead of 32 | pump_mismatch, pump, every corner | 67.5%, 68.6% and 67.5% at tt, ss and ff, against 5% at most (schematic) |
| gain_difference_swapped | gain difference taken as low count less high count, so every calibration raises search_fail | logic_bench, logic | 19 failures, against 0 (RTL with the model) |
| hold_margin_negative | the flow's hold margin written as -20 ps instead of 20 ps, so repair stops short of zero and paths from the register port's inputs keep their hold violations | logic_hold_fast, flow | -0.0154 ns at fast and -0.0024 ns at slow, against 0 at least (routed logic, signoff sim of the patched copy at commit 0fdc7e4) |

The logic bench stops starting runs after its first failed case and counts the
cases it never ran as failed, so the faulted logic bench ends after its first four
runs. The model bench has no such shortcut, because its rows come from the whole
fit and both cold starts. A swapped sign of the band search error also fails the
logic bench (9 failed cases, run by hand before the rules of section 4.4), but the
gain slip is planted instead, because its runs were shorter.

### 4.9 Doubled wire loads

On ASAP7 no analog block of Tildar is drawn, so the layout step is a study in which
every wire load doubles (cwire 0.30 fF, 1.2 fF between blocks). `make
wireload-report` runs the ring, model and loop benches at every corner at 0.15 and
0.30 fF and writes `doc/wireload.rst`, which gives every figure beside its figure at
0.15 fF with its run (schematic for range, overlap, spurs and power, model for
bandwidth and phase margin, `make wireload-report` at commit 7058e9f on the present
cells). Every row is met at every corner with doubled loads. The top of the range
falls by 4.2 to 4.8% (6.11 GHz at ss). At ss the 5.0 GHz lock moves to band 0, so
fc/fref2 falls from 0.044 to 0.036 and the margin at 5.0 GHz rises from 58.5° to
62.8° (model). The tuning pole, which the doubled load slows (898 MHz at ss in a
tuning bench run by hand at commit ce1444e), is in the model's fit at each load.
That loop run at ss stopped first in its closing alignment and was made again with
the bench's secant steps at commit 8d5a7c9 (`doc/failures.rst`, section 9).

The report also scales the measured bands by 0.8 and 0.6, the range of an extracted
ring against its schematic. At 0.8 the range holds at every corner, with 3% to spare
at the top at ss. At 0.6 the top is lost at tt and ss (3.85 GHz at ss), and the ring
core would need to run 1.30 times faster. The bands span 2.71 from the slowest
corner's top to the fastest corner's bottom, against the 2.67 that any fraction from
0.6 to 0.8 needs, so a faster core with the same bank ratio would serve, for example
three stages in place of four.

### 4.10 Cost of a CI run

The CI run at commit 7ef877b took 2707 s of wall time and 286.9 minutes of CPU on
8 cores, against the 40 minutes and 200 CPU minutes that a CI run may take
(ci_cpu_time in `signoff/pending`). The spec phase took 1976 s and the fault
phase 653 s. Every bench took 1.3 to 1.8 times the CPU of the CI run at commit
b347f87 (202.1 minutes and 1992 s, its fault phase cut short by two faults that
failed there), with the same benches and runs. The CPU of each bench, summed over
its corners, from the bench CPU table that `.ci/run` prints:

| Bench | Corners | CPU (s), commit 7ef877b |
|---|---|---|
| loop | tt, ss, ff | 3698 (1248, 1376, 1075) |
| offset | tt, ss, ff | 3422 (1131, 970, 1321) |
| model | tt, ss, ff | 1953 (635, 650, 668) |
| flow | one run | 1272 |
| ring | tt, ss, ff | 808 |
| drift | tt, ss, ff | 663 |
| logic | tt | 472 |
| pfd | tt, ss, ff | 359 |
| noise | ss | 349 |
| tuning | tt, ss, ff | 292 |
| outbuf | tt, ss, ff | 185 |
| doubler, divider, pump, bias, filter, vctrl_cap | tt, ss, ff | 343 |
| Spec phase in all | | 13817 |

The rest, 3398 s, went to the four planted faults (the model bench again at
every corner and the flow again), the set-up, the netlists, the Verilator builds
and pytest. In that run one model fit a corner served every bench. Each bench that
needs the model (model, loop, noise and logic) now makes its own fit, so a CI run
makes eight fits and three more in the model fault's runs, against three and three.
The CI run at commit acf04fe, the first with those fits, ended SIGNOFF PASS (70 of
70 spec items, 4 of 4 faults, 711 pytest cases passed) in 3202 s of wall time and
345.9 minutes of CPU: the loop bench took 5123 s (1686, 1882 and 1556 s at tt, ss
and ff), the offset bench 3694 s, the model bench 1891 s, the flow 1351 s, the logic
bench 960 s, the noise bench 846 s and the spec phase 16293 s in all. Both the wall
time and the CPU are over their limits (ci_cpu_time). The flow bench, which a CI
run makes twice, has since been cut by padding the placed cells (section 4.11).

The CI run at commit 30a22e9 made each fit cheaper (the slice at 13 errors and a
2 ps step, the ring stepped through its presets in one run a band, the doubler
and PFD read from the slice, the loop bench's ring measured again at its own band
only and the logic bench's at none) and carried the padded flow. It took 2834 s of
wall time and 300.7 minutes of CPU, and ended SIGNOFF FAIL on the offset bench at
ff and on the faulted model bench at ff (`doc/failures.rst`, section 9), so its
offset bench ran two corners only and its fault phase one faulted model corner
less. The CPU of each bench, summed over its corners, from the bench CPU table
that `.ci/run` printed:

| Bench | Corners | CPU (s), commit 30a22e9 |
|---|---|---|
| loop | tt, ss, ff | 5125 (1691, 1855, 1578) |
| offset | tt, ss (ff stopped) | 2273 (1213, 1060) |
| model | tt, ss, ff | 1840 (603, 613, 624) |
| flow | one run | 916 |
| logic | tt | 864 |
| ring | tt, ss, ff | 787 |
| noise | ss | 758 |
| drift | tt, ss, ff | 665 |
| pfd | tt, ss, ff | 328 |
| tuning | tt, ss, ff | 313 |
| outbuf | tt, ss, ff | 160 |
| doubler, divider, pump, bias, filter, vctrl_cap | tt, ss, ff | 364 |
| Spec phase in all | | 14393 |

Against the run at commit acf04fe the model bench's fit and the flow cost less
(1840 against 1891 s, 916 against 1351 s), while the loop bench's closed runs,
about 1100 to 1400 s a corner at 84,000 to 121,000 time points, and the offset
bench's 31 seeds at two ends, about 1000 to 1500 s a corner, are unchanged and
make up more than half of the spec phase. With the offset bench's third corner
the run would come to about 325 CPU minutes (an estimate from the acf04fe run's
ff corner), so the cheaper fits alone cannot bring a CI run under 200 minutes;
the loop and offset benches' runs would have to be cut, which the settling that
the loop bench needs at ss (244 ns of its 259 ns) does not leave room for.

The CI run at commit c57602c ended SIGNOFF PASS (72 of 72 spec items, 4 of 4
faults, 754 pytest cases) in 2855 s of wall time and 277.8 minutes of CPU, the
spec phase in 2178 s and the fault phase in 612 s. Two changes made it cheaper.
Every deck that runs the ring on transistors (the model fit's ring and tuning
runs, the ring, tuning and drift benches, and the noise bench's kick and ring
runs) sets abstol to 100 pA: at ngspice's default of 1 pA the model fit's ring
run and the noise bench's ring run took 6.9 and 5.6 Newton iterations a time
point, at 100 pA 3.2 and 3.0, with the ring's frequencies moved by 25 ppm at most
(ring bench at tt, schematic) and the jitter estimate by 0.07% (noise bench at ss,
estimate; runs by hand and signoff sim runs, `doc/failures.rst`, section 9); the decks
without the ring (the slice of the loop, the PFD, doubler, divider and output
buffer benches) and the whole loop took 2.2 to 3.6 already and gained nothing. The loop bench reads its spurs, phase error and power
over one window of 32 input cycles after settling and follows the step for 40
(section 4.1), which took its closed runs from 84,000 to 121,000 time points
(CI run at commit 30a22e9) to 61,000 to 98,000 (CI run at commit c57602c). The CPU of each bench, summed over its corners, from the bench
CPU table that `.ci/run` printed:

| Bench | Corners | CPU (s), commit c57602c |
|---|---|---|
| loop | tt, ss, ff | 3965 (1293, 1509, 1163) |
| offset | tt, ss, ff | 3927 (1208, 1099, 1620) |
| model | tt, ss, ff | 1321 (431, 442, 449) |
| flow | one run | 1042 |
| logic | tt | 799 |
| noise | ss | 472 |
| ring | tt, ss, ff | 432 |
| pfd | tt, ss, ff | 363 |
| drift | tt, ss, ff | 363 |
| outbuf | tt, ss, ff | 235 |
| tuning | tt, ss, ff | 222 |
| doubler, divider, pump, bias, filter, vctrl_cap | tt, ss, ff | 405 |
| Spec phase in all | | 13545 |

The rest, 3121 s, went to the four planted faults (the model bench again at every
corner, the flow again, the logic bench and the pump bench), the set-up, the
netlists, the Verilator builds and pytest. A second CI run, at commit 318656b,
whose decks are the same text, ended SIGNOFF PASS with the same figures in 2836 s
and 278.3 minutes; its benches took 14054 s (the loop bench 4487 s, the model
bench 1504 s, the offset bench 3860 s), and a third, at commit 5ddc83e, with the
same decks and figures, in 2621 s and 260.5 minutes (benches 12853 s). A fourth,
at commit 729a46b, with the same decks and figures and the corrector's seven rows
open, ended SIGNOFF OPEN in 2189 s and 219.3 minutes (benches 10754 s: the loop
bench 3308 s, the offset bench 2864 s, the model bench 1210 s, the flow 830 s), so
the CPU of the benches together moves by up to about 23% between runs on the
shared machine. The loop and offset benches are 58% of the spec phase at commit
c57602c and 57% at commit 729a46b. The offset bench at ff cost 1620 s against 1099 and 1208 s at ss
and tt because 20 of its 124 seed runs (an open and a closed run for the
nominal and each of 30 seeds at each end) found no operating point in their
batch nor alone, and ended with direct iteration (16) or with a shunt on every
node (4), and its first alignment run needed gear integration. The run is still over both limits
(ci_cpu_time): what is left to cut lies in what the loop and offset benches
measure, the settling from the preset at ss, 30 seeds at each end, and in the
flow, which a CI run makes twice (detailed routing 650 s of its 1042 s).

### 4.11 Routed logic

The control logic is placed and routed by the kit's stock OpenROAD flow
(`flow/config.mk`, `flow/constraint.sdc`), which the flow bench (`tildar/flowbench.py`,
bench `flow`, `make flow`) runs in a folder outside the source tree. Synthesis takes
the slow Liberty (CORNER = WC), and repair and the final reports take both the slow
and the fast corner (CORNERS = slow fast) with a 20 ps hold margin. The core is
drawn at 40% utilisation with a placement density of 0.65, and every cell is padded
by one site on each side in global and detailed placement. The kit's slow
(0.63 V, 100 °C) and fast (0.77 V, 25 °C) Liberty stand in for the project's ss and
ff corners, since ASAP7 has no Liberty at 0.665 and 0.735 V. The SDC is in ps and
fF and carries a 5% derate each way (early 0.95, late 1.05), which the bench reads
back from the final SDC. The clocks are listed below.

| Clock | Period | Source |
|---|---|---|
| ref_in | 1600 ps | the port, 625 MHz, the fastest reference |
| logic_clk | 3200 ps | ref_in/2, generated on the buffer after the divide-by-2 register |
| fb16 | 1500 ps, both edges | the port, ring/16 at the fastest band that the search reaches at ff (10.64 GHz) |
| pclk | 5000 ps | the port, a 200 MHz register bus |

pclk is asynchronous to the rest, because every pclk crossing is a two-flop
synchroniser or a word held through a handshake. fb16 and the logic clock are
bounded by a datapath delay of one fb16 period instead of a clock group, because
OpenSTA lets a clock group override set_max_delay, and the Gray counts reach the
logic's synchroniser within an fb period less 125 ps for the fb16 tree (the stage
code's selection rule of `doc/logic.rst`, section 2). Each corner is timed alone on
the flow's final database, SDC and parasitics, because in one session with both
corners the fast corner's setup slack read 7 ps optimistic (0.6258 against
0.6186 ns at a path of the first runs), a divided clock's latency mixing the two.
A missing report, a missing corner, an unconstrained endpoint or a derate absent
from the final SDC fails the bench.

The figures of the routed logic are listed below (flow bench, `signoff sim
signoff/tildar.toml flow` at commit 0fdc7e4, 854 s of CPU and 362 s of wall time
on 4 cores). The logic rows of section 2 give the CI run at commit c57602c, with
the padding (4575 cells in a 1187 µm² core, 1042 s of CPU and 842 s of wall
time).

| Figure | Value |
|---|---|
| Detailed-route violations | 0 |
| Setup slack, slow and fast | 0.078 and 0.172 ns |
| Hold slack, slow and fast | 0.054 and 0.020 ns |
| Cells (fill excluded), flip-flops | 4575, 542 |
| Cell area, core area, utilisation | 549 µm², 1187 µm², 46% |

The setup slack is set by the 250 ps bound on the Gray counts into the
synchroniser, and the hold slack by the 20 ps repair margin. The routed logic is
shown in `doc/plots/logic_routed.png` (metal 1 to 7 of the flow's final layout,
drawn by `flow/plot_routed.py` with `make logic-plot`).

Most of the flow's CPU goes to detailed routing. Its first two passes reroute every
net and take 190 to 270 s of CPU each at every density tried (30% to 45%), so they
set the floor. Without padding, abutting cells made pin access weigh the pins of
every pair of neighbours (70 to 90 s of CPU in each of global and detailed routing),
and two M1 spacing violations outlived the guide passes, so the router ran its
stubborn-tile pass (216 s of CPU and 6.2 GB for those two). With the padding,
routing is clean after its fourth pass. The costs of the two settings are compared
below (flow bench, signoff sim on 4 cores, on a machine shared with other runs).

| Figure | 45%, density 0.60, no padding (commit 7418b44) | 40%, density 0.65, one site (commit 0fdc7e4) |
|---|---|---|
| Bench CPU, wall time | 1140 s, 442 s | 854 s, 362 s |
| Global routing CPU | 124 s | 50 s |
| Detailed routing CPU | 811 s | 602 s |
| Pin access CPU in detailed routing | 70 s | 18 s |
| Routing passes, violations after the first | 6, 782 | 4, 696 |
| Peak memory of detailed routing | 6.2 GB | 2.6 GB |

The CPU of a pass varies by about 20% with the load of the machine. Detailed routing
of the padded flow took 490 s in a run by hand with the same settings and the same
passes, against 602 s in the bench run. Two threads instead of four gave the same
CPU for detailed routing at twice the wall time, and a top routing layer of M5 saved
nothing, since only M2 to M5 carry wires (runs by hand at commit 7418b44).

![Routed logic](doc/plots/logic_routed.png)

### 4.12 Open items

Every row, bench, cell and fault that is not met or not built is listed in
`signoff/pending` with its reason. Every row of the specification is met in the CI
run at commit c57602c, which ended SIGNOFF PASS. The seven rows of the reference
duty-cycle corrector that the locked limits now carry stay open until the corrector
(tildar_dcc) and its bench are built (section 2); without the corrector the input
spur reads -38.8 dBc at ff against the -45 dBc of spur_input_corrected (loop
bench, schematic, CI run at commit 729a46b). The range sweep of the low end of the
range and the loop bench's reader on repeated time stamps are open too
(range_sweep, loop_repeated_stamps). The ring misses two plan budgets at the
passive crossings and
the output buffer one (section 4.3). The feed-forward pass gates cost 2.1% of
speed instead of adding it (7.075 against 7.226 GHz, tt, band 1, vctrl 0.45 V,
runs by hand, schematic), and the pump's tracking departs from a straight line by
4.8% at ff (1.4% at tt, pump bench, schematic, CI run at commit 43047aa). The model
now measures the ring again at each lock band and takes its tracked current as
the swept points (M3 and M4 of `doc/design_review.rst`, section 4.5). At the plan's lowest ring gain
the trim rule would ask for a code above 63 (trim_span_low_gain), and the logic
bench costs more CPU than the plan's 3 minutes (logic_bench_cost). The whole CI
run takes more than its 200 minutes of CPU, and has taken more than its 40 minutes
of wall time (2855 s and 277.8 minutes at commit c57602c, 2621 s and 260.5 minutes
at commit 5ddc83e, 2189 s and 219.3 minutes at commit 729a46b; ci_cpu_time,
section 4.10). A ring pinned at
its window end just short of a target beyond the ss window can assert lock briefly
before each of its three misses (reach_pinned_lock, section 4.4). The design review
and its tests are in `doc/design_review.rst`, the design failures and every attempt
at a missed row in `doc/failures.rst`, the rules that the control logic must keep
in `doc/logic.rst`, and the datasheet in `doc/datasheet.rst`.
