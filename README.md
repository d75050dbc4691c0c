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
 ref_in --->| doubler |----->| PFD |------>| pump     |------>| 4-stage ring     |------>| TSPC /4 |--+--> fb
            +---------+      +-----+       | + track  |   |   | + 4-bit bank     |       +---------+  |
                                ^ fb       +----------+   |   +------------------+                  v
                                |              ^ trim  +-------+      | ringn          +---------+
                                |              |       | R C1  |      v                | TSPC /4 |--> fb16, fbq1
                                |              |       | C2    |  +---------+          +---------+    (logic)
                                |              |       +-------+  | out buf |--> clk_out (20 fF)
                                |              |                  +---------+
              constant-gm bias with start-up: pump current, filter buffers, presets
```

Each analog block is one xschem leaf cell in `xschem/cells`, joined by the
hand-written `spice/tildar_core.spice`. The control logic (`tildar_ctrl`) is not
built yet, so the loop bench drives band, trim, track_en and the presets itself.

| Cell | Function |
|---|---|
| tildar_doubler | XOR of the reference and a ten-stage slvt delay chain |
| tildar_pfd | Pass-transistor PFD with NAND reset |
| tildar_cp | Current-steering pump, replica amplifier on the dummy node, tracking pair, 5-bit trim |
| tildar_lpf | R, C1, C2, the R-C1 park switch, the preset mux and two followers |
| tildar_vco | Four pseudo-differential stages with 1-fin feed-forward pass gates and quarter-strength cross-coupled inverters, heads and tails starved by a V-to-I stage on vctrl, 4-bit capacitor bank |
| tildar_div4 | TSPC divide-by-4 as a two-stage twisted ring, keepers enabled on the second instance |
| tildar_outbuf | AC-coupled self-biased inverter and drive stages into 20 fF |
| tildar_bias | Constant-gm cell with start-up, vdd-divider middle preset, I·R preset step |

## 2. Results

The rows of the specification that this first loop can judge are given below,
worst over the corners tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, R and C +20%) and
ff (0.735 V, -40 °C, R and C -20%). Every figure comes from the schematic (the xschem
cells with junction areas and estimated wire loads) in the CI run of `signoff run
signoff/tildar.toml` at commit 5e39ca8. Only SIGNOFF PASS is signed off, and the
run ends SIGNOFF OPEN because the model, offset, noise, logic and flow benches are
not built.

| Row | Limit | Worst | Corner | Bench | Source |
|---|---|---|---|---|---|
| Output range, low end (range_low) | 2.50 GHz or less | 2.29 GHz | ff | ring | schematic |
| Output range, high end (range_high) | 5.00 GHz or more | 5.48 GHz | ss | ring | schematic |
| Band overlap (band_overlap) | 5% or more | 6.9% | ss | ring | schematic |
| Lock on transistors at typical (lock_typical) | 25 ps or less | 10.8 ps | tt | loop | schematic |
| Lock on transistors at every corner (lock_corners) | 25 ps or less | 16.8 ps | ss | loop | schematic |
| Input spur (spur_input) | -35 dBc or less | -39.9 dBc | ff | loop | schematic |
| Reference spur (spur_reference) | -35 dBc or less | -55.6 dBc | ss | loop | schematic |
| Power at 5 GHz (power) | 12 mW or less | 0.80 mW | tt | loop | schematic |
| Power, stretch (power_stretch) | 8 mW or less | 0.80 mW | tt | loop | schematic |
| Lock time, bandwidth, phase margin | | not built | | model | |
| Random jitter | 5 ps rms or less | not built | ss | noise | estimate |
| Model agreement | 20% or less | not built | | loop | |
| Static phase error under mismatch | 25 ps or less | not built | | offset | |

The block budgets of the architecture are held as the project's own rows in the
same run. Their worst figures are given below (schematic, same CI run).

| Block budget | Limit | Worst | Corner |
|---|---|---|---|
| Low preset above the window bottom (R1) | 0 mV or more | 34.8 mV | ss |
| High preset below the window top (R1) | 0 mV or more | 27.8 mV | ss |
| Bias start-up after enable | 50 ns or less | 0.53 ns | ss |
| vctrl settling to 1% of a preset step (R2) | 10 ns or less | 6.06 ns | ss |
| Pump up against down current over the window | 5% or less | 3.0% | ss |
| Pump current over the window, tracking off | 10% or less | 2.4% | ss |
| Doubler pulse after a rising and a falling edge | 40 to 80 ps | 41.9 to 76.8 ps | ff, ss |
| Doubler rise-to-fall delay skew | ±2 ps | 0.89 ps | ff |
| PFD reset pulse | 25 to 50 ps | 27.3 to 48.9 ps | ff, ss |
| PFD at 1.4 GHz | pass | pass | all |
| Both dividers at both ends of their input ranges (R9) | divide by 4 | 4 | all |
| Second divider's stage code 00, 01, 11, 10 | pass | pass | all |
| clk_out duty into 20 fF, driven by the ring | 47 to 53% | 48.7% | ss |

The bias presets by corner are listed below (bias bench, schematic, same CI run).
The window is 0.20 V to vdd - 0.25 V.

| Corner | Low preset (V) | Middle preset (V) | High preset (V) | Window top (V) | Step (mV) |
|---|---|---|---|---|---|
| tt | 0.262 | 0.324 | 0.385 | 0.450 | 122.7 |
| ss | 0.235 | 0.310 | 0.387 | 0.415 | 152.4 |
| ff | 0.285 | 0.339 | 0.391 | 0.485 | 106.2 |

The tuning curves at tt are shown in `doc/plots/tuning_tt.png` (ring_curves deck,
schematic), and the lock transient at tt in `doc/plots/lock_tt.png` (loop bench,
schematic). Local ring gain varies at most 1.35 times across the window in any band
at tt (ring_curves deck, schematic).

![Tuning curves at tt](doc/plots/tuning_tt.png)

![Lock transient at tt](doc/plots/lock_tt.png)

## 3. Set-up and use

Two commands do all set-up on a fresh machine (Debian packages, a Python virtual
environment in `build/venv`, the xschem netlists):

| Command | What it does |
|---|---|
| `make lock` | Main job: the transistor loop at one corner (`CORNER=tt` by default), printing its figures |
| `make test` | pytest, then the whole sign-off run `signoff run signoff/tildar.toml` |

`make ring`, `make divider`, `make filter`, `make bias`, `make pump`, `make doubler`,
`make pfd` and `make outbuf` run one bench at `CORNER`. `make behavioural` runs the
behavioural loop, and `make lock-plot` draws the lock transient of the last tt loop run.

The project needs these tools on the machine: ngspice 45, xschem, Python 3 with
numpy, scipy, matplotlib and pytest (installed by the set-up), and `signoff`, the
sign-off command, which judges every row of the specification. Only a run whose last
line reads SIGNOFF PASS is signed off. `signoff/pending` lists every row, bench, cell
and fault that is not met or not built yet, with its reason, and CI prints it.

## 4. Notes on the runs

### 4.1 Loop bench

The loop bench (`tildar/loopbench.py`, bench `loop`) calibrates the way the logic
will. It searches the band by binary search at the middle preset, counts the
neighbouring band, measures the ring gain between the low and high presets, and
sets the trim to 16.08 divided by the relative gain, rounded. It then finds the
lock voltage on the free-running ring, aligns the reference so that ref2 leads fb
by 30 ps at loop closing, and runs the closed loop for 60 ns of settling and 64
input cycles with tracking on. The reference is a 625 MHz pulse source with 49%
duty and 20 ps edges through 500 Ohm. Every run starts from a 200 ps supply ramp,
because ngspice's operating point of the core does not converge at every corner.
The start point comes from transistor runs of the same deck, not from block fits,
since the model is not built yet.

The table below gives each corner's run (loop bench, schematic, CI run at commit 5e39ca8).

| Corner | Band | Trim | vctrl at lock (V) | Phase error (ps) | Static offset (ps) | Settling to 3 ps (ns) | Input spur (dBc) | Reference spur (dBc) | Power (mW) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2 | 11 | 0.343 | 10.8 | 1.9 | 37.6 | -40.2 | -77.1 | 0.80 |
| ss | 0 | 13 | 0.320 | 16.8 | 5.7 | 110 | -41.8 | -55.6 | 0.61 |
| ff | 6 | 10 | 0.349 | 11.8 | 2.8 | 34.4 | -39.9 | -68.9 | 1.10 |

The phase error alternates by about ±9 ps from one ref2 cycle to the next, because
the 49% duty input moves every second doubler pulse by 16 ps. That alternation is
also the input spur. At ss the slow tail of the type-II response had not settled
to 3 ps within the run, though the error stayed inside ±25 ps. Power at tt splits
into 0.54 mW for the ring, 0.14 mW for pump, filter and bias, 0.07 mW for the output
buffer and 0.04 mW for doubler, PFD and dividers (loop bench, tt, last 32 input
cycles). No figure of this bench is random jitter: the run is noiseless.

At tt the loop bench took 152 CPU seconds, of which the locked run took 103 s for
85,220 time points, 1.21 ms a step (loop bench, tt, R7). The last CI run took
177 s of wall time on 8 cores, with the Python environment already in place.

### 4.2 Ring temperature crossings (R5)

The ring bench was run once outside CI at ss and -40 °C and at ff and 125 °C. At
both process corners 125 °C is the slower temperature at the fast end of the range
(fmax 5.48 against 5.77 GHz at ss, 9.88 against 10.77 GHz at ff), and -40 °C is the
slower one at the slow end (fmin 0.89 against 0.94 GHz at ss, 2.29 against
2.41 GHz at ff), because the slowest band runs its control devices near threshold.
The binding ends are still those of the standard corners: fmin is highest at ff and
-40 °C, fmax lowest at ss and 125 °C, and the least overlap is at ss and 125 °C
(6.9% against 17.5% at -40 °C). The slow-hot and fast-cold corners therefore stand
(ring bench, schematic).

### 4.3 Ring drift with the band held

The band is chosen once, at start-up. The table below gives the span of the chosen
band over the tuning window when temperature and supply move while it is held (ring
bench by hand, schematic, commit 5e39ca8). The band at each process is the one that
holds 5.0 GHz nearest the middle preset where the search runs.

| Process | Band | Chosen at | Span there (GHz) | Held at | Span there (GHz) |
|---|---|---|---|---|---|
| tt | 2 | 25 °C, 0.700 V | 3.98 to 5.63 | 125 °C, 0.665 V | 3.88 to 5.03 |
| tt | 2 | 25 °C, 0.700 V | 3.98 to 5.63 | -40 °C, 0.665 V | 3.62 to 5.21 |
| tt | 2 | 25 °C, 0.700 V | 3.98 to 5.63 | 25 °C, 0.665 V | 3.64 to 5.04 |
| ss | 1 | -40 °C, 0.735 V | 3.94 to 5.94 | 125 °C, 0.665 V | 3.47 to 4.52 |
| ff | 6 | -40 °C, 0.735 V | 3.88 to 5.89 | 125 °C, 0.665 V | 3.51 to 4.58 |

At tt the held band keeps 5.0 GHz with under 1% to spare. A part that starts cold
at high supply and then warms up with the supply at its low end loses 5.0 GHz at
ss and at ff, so the loop runs out of tuning range while locked. Supply is the larger
share: the band's top falls by about 10% for -5% of vdd, because the ring slows
and the window top moves down with vdd. This stands open in `signoff/pending` (ring_band_drift).

### 4.4 Open items

Every row, bench, cell and fault that is not met or not built is listed in
`signoff/pending` with its reason. The model, offset, noise, logic and flow benches
are not built, so the lock-time, bandwidth, phase-margin, jitter, model-agreement,
static-phase-error and logic rows stand there. The four faults, the doubled
wire-load report and the datasheet are not built either. The design review and its
tests are in `doc/design_review.rst`, the design failures and every attempt at a
missed row in `doc/failures.rst`, and the rules that the control logic must keep in
`doc/logic.rst`.

The ring's relative gain is 1.66 to 1.68 per volt at ss and -40 °C, above the
plan's 1.5 per volt (ring bench by hand, schematic). It is listed in
`signoff/pending` (ring_gain_cold).
