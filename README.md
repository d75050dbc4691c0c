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
| tildar_vco | Four pseudo-differential stages with feed-forward, vctrl starving, 4-bit capacitor bank |
| tildar_div4 | TSPC divide-by-4 as a two-stage twisted ring, keepers enabled on the second instance |
| tildar_outbuf | AC-coupled self-biased inverter and drive stages into 20 fF |
| tildar_bias | Constant-gm cell with start-up, vdd-divider middle preset, I·R preset step |

## 2. Results

RESULTS_TABLE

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

NOTES
