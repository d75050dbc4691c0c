=======================
Tildar design failures
=======================

Each failure met while the loop was built and repaired is noted with its cause
and its fix. Figures name the bench and corner of the run that showed them. Attempts at a
specification row that is still missed are numbered under section 3.

1. Blocks
=========

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Block
     - Failure and cause
     - Fix
   * - tildar_bias
     - vpre_mid sat 11 mV low at tt. The core PMOS pair was unbalanced by its
       drain voltage, so the step sink pulled more than the source pushed, and
       the divider switch's on-resistance added to the error.
     - A 30 kOhm resistor matches the drain voltage of the mirror leg, the
       divider switch was widened to 12 fins and its on-resistance taken out of
       the drawn divider resistor. The error is about 1 mV at tt.
   * - tildar_bias
     - Output currents came out 45% high (18.2 uA into icp at tt).
     - The source resistor of the beta multiplier was raised from 10 to 12.5 kOhm.
   * - tildar_lpf
     - A single-stage stacked OTA follower had a DC gain of 28 to 38, so the
       preset steps came out about 3% short.
     - Two-stage Miller followers. The park error is under 0.1 mV and the vctrl
       step equals the bias step within 0.1 mV.
   * - tildar_lpf
     - Preset settling took 9.0 ns at ss with a 150 fF Miller capacitor.
     - The capacitor was cut to 100 fF (6.1 ns at ss). At 75 fF the follower rang.
   * - tildar_lpf
     - The .ac operating point did not converge at ff with the buffers gated off
       by cal_en, because their internal nodes floated at -40 °C.
     - The buffers run whenever the bias runs (43 uW at tt).
   * - tildar_cp
     - Mismatch of 12.9% and flatness of 9.2% at ss in the first cut. The 8-fin
       switches dropped 86 mV at the top of the window and the output devices sat
       on their knee at 1.56 uA per fin.
     - 24-fin switches and output devices of twice the size, at half the
       current density (mismatch 3.0% at ss).
   * - tildar_cp
     - The dummy node sat 20 mV (ss) and 8 mV (tt) off vctrl, from the replica
       amplifier's own offset with slvt loads.
     - lvt loads and a larger input pair and tail (1.7 mV at tt).
   * - tildar_cp
     - The pump bench's operating point failed at ss and -40 °C with cp_en low.
     - cp_en is swept down in the bench instead of stepped.
   * - tildar_doubler
     - Pulse of 82 ps at ss with a 12-stage delay chain, then 5 ps between the
       pulses after rising and falling edges.
     - Ten stages, a 2-fin late inverter and a 2-fin first stage.
   * - tildar_doubler
     - Skew up to 4.5 ps with an lvt input NMOS, which was far too coarse a step.
     - slvt input, with the skew trimmed by a 2-fin early pass gate (1.2 ps worst).
   * - tildar_pfd
     - up/upb and dn/dnb were misaligned by 5 to 8.5 ps because the upb branch
       also drove the reset NAND.
     - The NAND is taken from up and dn, then a 2-fin inverter (0.5 ps worst).
   * - tildar_pfd
     - Reset pulse of 52.9 ps at ss, slowed again by the 4·cwire output loads.
     - 2-fin NAND and reset inverter, 3-fin clear, arm and drive devices
       (48.9 ps at ss).
   * - tildar_vco
     - Band overlap failed at ss with balanced gain, because the binary bank
       makes the step between bands 0 and 1 about 1.27 there (capacitors +20%).
     - Relative gain raised to about 1.4 /V and the bank's unit trimmed.
   * - tildar_vco
     - fmin at ff was 3.2 to 3.6 GHz, the ring about 30% too fast.
     - Tail current cut (2.3 GHz at ff).
   * - tildar_vco
     - Overlap of -1.8% at ss and -40 °C with an rvt control device, whose gain
       fell to 1.07 /V near threshold when cold.
     - lvt control device, holding 1.39 to 1.45 /V from -40 to 125 °C.
   * - tildar_vco
     - The ring bench aborted with "timestep too small", once at its stop time,
       which voided the run.
     - Steps of 1 ps, or 2 ps below 7 GHz, and a largest step of 0.97 of the
       print step. The bench checks that each run reached its stop time.
   * - tildar_vco
     - With vco_en held high the first ring did not start from the state where
       both sides of every stage are equal (the quarter-strength cross-coupling
       holds it).
     - Open. The ring always starts from the stopped state that vco_en low
       forces, so the sequencer must raise vco_en from low, as planned.
   * - tildar_vco
     - First ring: local gain varied about 5x across the tuning window, because
       the control device worked through its threshold. The pump is trimmed
       from the average gain between the low and high presets, so the loop at
       ss (lock at 0.28 V) was too slow to settle and read 27.1 ps against the
       25 ps limit, and the input spur moved with the local gain.
     - A V-to-I stage (slvt NMOS and degenerated PMOS on vctrl into one PMOS
       diode) starves both the heads and the tails of the ring. Local gain now
       varies at most 1.42x in a band at tt, 1.30x at ss and 1.60x at ff
       (ring_curves deck, second ring, schematic).
   * - tildar_vco
     - First ring: outp and outn had 61 to 71% duty, because only the pull-downs
       were starved, and the AC-coupled buffer passed it to clk_out (36 to 41%).
     - The same V-to-I stage starves pull-ups and pull-downs alike. Ring duty is
       46 to 50% at every corner, clk_out 48.4 to 50.9% (ring and outbuf
       benches, second ring, schematic; 48.7 to 51.2% with the final ring).
   * - tildar_vco
     - Overlap at ss fell to 2.9% with the new starving and a 2.8 fF unit.
     - Unit capacitor of 2.4 fF (6.6% at ss, Kvco/f 1.34 /V at tt).
   * - tildar_vco
     - Feed-forward pass gates of 2 to 4 fins from the node two stages back
       latched the ring at start-up (p and n sides frozen at 0.15 and 0.49 V),
       because the feed-forward agrees with the latched state of the 8-node
       loop. Without the cross-coupled inverters the ring latched as well.
     - 1-fin pass gates, enabled by vco_en so that they do not fight the
       stopped state, and the 6-fin cross-coupled inverters kept.
   * - tildar_vco
     - The 1-fin feed-forward slowed the starved ring (band 0 at 0.20 V fell from
       5.57 to 4.80 GHz at tt), because current leaks through the pass gate into
       the pull-down of the node it drives.
     - Head and tail sources of 72 fins, and a 4-fin NMOS against a 5-fin PMOS
       in the tuning pair to keep Kvco/f at ff under 1.5 /V.
   * - tildar_vco
     - Kvco/f is 1.66 to 1.68 /V at ss and -40 °C, above 1.5 /V.
     - Open. Lower gain there drops the overlap at ss below 5%.
   * - tildar_div4
     - clk to q0 took 44 ps at tt, through two flip-flop stages and two buffers.
     - slvt devices and the TSPC flip-flop that evaluates on the falling internal
       clock, so the rising q0 edge is a one-stage path (25.6 ps at tt).
   * - tildar_div4
     - Without keepers the second instance miscounted at 0.3 GHz at ff and 125 °C.
     - 1-fin keepers with an enable device at the rail, on with keep_en high.
   * - tildar_outbuf
     - clk_out reached only 0.62 V with 47% duty at ss and 5 GHz.
     - Drive stages of 1, 5 and 18/16 fins.
   * - tildar_vco
     - The ring latched in common mode with vco_en high through the supply
       ramp (tt, band 1, vctrl 0.45 V), and from the state with both sides
       equal and p1 10 mV off it did not start with 6-fin cross-coupling.
       With 10 fins the third edge came at 6.13 ns at ss (runs by hand, band
       15, vctrl 0.2 V).
     - Cross-coupled inverters of 12 fins, half the main inverter: 3.49 ns at
       ss and 0.88 ns at ff in the same runs. The ring bench starts every band
       from the latched state (start_ns 0.71 to 1.88 ns at every corner and
       crossing).
   * - tildar_vco
     - Feed-forward pass gates enabled by vco_en slowed the ring (5.63 against
       6.07 GHz without them, tt, band 1, vctrl 0.45 V, 6-fin cross-coupling).
       Gated by the main input they cost more (4.72 GHz at 6 fins).
     - Gates driven by the complement of the source node. With 1 fin the cost
       is 0.7% (5.625 against 5.662 GHz, final ring). They still do not add
       speed.
   * - tildar_vco
     - The ring's frequency falls 6.5 to 6.8% for a 5% supply step at fixed
       vctrl (drift bench, tt, ss and ff). An ideal tail current with the head
       at vdd pushes only 0.1%, so the cause is the starving current: the
       V-to-I stage and the head and tail mirrors have about 150 mV across
       them, and the constant-gm bias itself moves 4.7% for 5% of vdd.
     - The ring now runs from a regulated head (ring_pushing attempt 10): the
       head current is a copy of a replica current set by vctrl and a
       resistor, and an amplifier holds the replica's drain at the head
       voltage, so the copy does not depend on vdd. Pushing is 0.4 to 0.8%.
   * - tildar_vco
     - With an ideal current into the head, the ring still moved 4% for 5% of
       supply (runs by hand, tt, band 2): the first output inverters at vdd
       loaded the ring nodes with a Miller capacitance that follows vdd.
     - The first output inverters run from the ring head. The ring nodes see
       no device at vdd except the 1-fin hold device, which is off.
   * - tildar_vco
     - A 5-transistor replica amplifier with an NMOS pair stayed in a low state
       from power-up (head at 0.08 V, tt), because its input pair is off below
       about 0.3 V of common mode.
     - A start-up detector (stacked rvt PMOS and a 2-fin NMOS on the head)
       pulls the head gates down until the head passes about 0.25 V, below the
       lowest head in use (0.33 V at ff and 125 °C).
   * - tildar_vco
     - With that amplifier the head gates could swing only from 0.28 to
       0.45 V. At ss the head could not follow the top of the window (Kvco/f
       0.28 /V) and pushing was 5.2% (runs by hand, lvt ring).
     - A symmetric amplifier, whose output swings near both rails, and ring
       devices of slvt, so that the head sits at 0.33 to 0.45 V and leaves
       70 mV or more across the head at 0.632 V.
   * - tildar_vco
     - The second output inverter at vdd could not read the head-level swing
       of the first (0 to 0.33 V at ff and 125 °C); outp gave no edges.
     - 20 fF couples each first stage into a vdd inverter biased at its own
       threshold by a replica inverter through two transmission gates, as in
       the output buffer, then an 8-fin inverter.
   * - tildar_vco
     - With 1 pF on the head and 0.1 pF on the head gates the ring was 5.6%
       fast 1.1 ns after start at tt, band 2, and 1.7% slow 1.5 ns after start
       at ss, band 0 (runs by hand).
     - 0.3 pF on the head, 0.05 pF on the gates and a 2-fin amplifier tail:
       within 0.3% of the final frequency 1.5 ns after start at tt and ss,
       bands 0, 2 and 15. The ring and drift benches time their periods from
       1.5 ns after the start.
   * - tildar_vco
     - With the output stages AC-coupled, clk_out came out at 46.7% duty at ss
       (outbuf bench, ring-driven row), because each side's coupled waveform is
       asymmetric and is cut at its own mean.
     - 1-fin cross-coupled inverters between the two first vdd stages, so the
       edges follow the difference of the two sides: 47.7% at ss, 49.1% at tt
       and 50.5% at ff (outbuf bench, CI run at commit 481846c). 2 fins latched the pair
       and made it worse (40.8% on outn at ss, runs by hand).
   * - tildar_vco
     - With 10 kOhm of degeneration on the tuning device, bands 0 and 1
       overlapped by 4.9% at ss (ring bench).
     - 9 kOhm raises Kvco/f by about 5%.
   * - tildar_bias
     - The middle preset sat at the window centre, which leaves a band chosen
       at 0.735 V too little reach at 0.665 V.
     - R4 of 23.6 kOhm puts the tap at 0.44·vdd (0.439 to 0.444 over the
       corners, bias bench).
   * - tildar_pfd
     - The first PFD was a precharge type with no designed reset delay.
     - Pass-transistor master-slave flip-flops. The NAND clears the slaves and,
       one inverter later, the masters.
   * - tildar_pfd
     - Reset of 50.4 and 51.3 ps at ss with a 2-fin NAND stack and 5-fin
       drivers (pfd deck by hand, ss), then 50.007 ps once the pump switches
       grew to 48 fins (pfd bench, ss).
     - 3-fin NAND stack and 6-fin output drivers: 48.9 and 49.0 ps at ss,
       26.4 and 27.4 ps at ff.
   * - tildar_pfd
     - Above about 10 ps of ref2 lead at ss, up clears about 5 ps early,
       because ref2's 60 ps pulse has ended and the slave pull-up no longer
       fights the pass path. The charge gain over ±20 ps is 0.76 to 0.81 at ss
       against about 0.89 elsewhere (pfd bench).
     - Not changed. The gain at ±2 ps, which sets the dead zone, is 0.93 to
       0.98.
   * - tildar_cp
     - The cell gave 3.22 uA per code (code 32 = 103 uA at tt), because the
       1.56 uA DAC unit was doubled by the 2:1 output mirror.
     - DAC unit of 0.78 uA with a 3:2 output mirror: 1.24 uA per code.
   * - tildar_cp
     - The dummy node sat 438 and 485 mV off vctrl with up alone and down
       alone (pump bench on the first cell, tt).
     - A replica amplifier drives a hold device on dummy, fed by an auxiliary
       source of 1.5·Icp (2.7 and 1.0 mV).
   * - tildar_cp
     - At code 63 and ff, 125 °C, 0.665 V the mismatch was 6.95% and the dummy
       66 mV off, with 24-fin switches and a 16-fin slvt hold device, which sat
       at the amplifier's output floor. An rvt hold device failed with down
       alone (95 mV). At ss with R and C x0.8 the mismatch was 6.37%.
     - 48-fin switches, 96-fin outputs, an 80-fin lvt hold device and stacked
       slvt amplifier loads: 3.11% and 4.51% (pump bench at the crossings).
   * - tildar_cp
     - The first tracking doublet (4:1 pairs, 2-unit tails) gave x1.66 with
       65% of the rise in the middle half of the window.
     - 8:1 pairs with 5/4-unit tails: x1.39 with 55% at tt. At ff the pairs
       work in weak inversion and the curve is still S-shaped (70%).
   * - tildar_outbuf
     - Two back-to-back diode-connected slvt devices as the feedback resistor
       parked the gate at 0.61 V against a 0.337 V trip after the ring
       started at tt, so clk_out swung 0 to 0.36 V, and the operating point
       failed at ss and -40 °C (outbuf runs by hand).
     - A replica inverter sets the bias through five transmission gates in
       series.
   * - tildar_outbuf
     - Equal 1-fin rvt transmission gates rectified the gate swing, and the
       bias sat 42 mV above the replica (duty 47.3% with a low-swing input,
       tt).
     - 1-fin lvt NMOS with 2-fin rvt PMOS (offset -21 to +8 mV).
   * - tildar_outbuf
     - The replica bias is a pure level shift, so the ring's duty error passed
       to clk_out: 53.12% at ff against 53%.
     - Output PMOS of 17 fins instead of 18 (52.70% at ff, 47.73% at ss with
       the 0.45 V stand-in).
   * - Benches
     - At -40 °C ngspice's operating point failed on chains of stacked devices
       that were already powered (doubler and PFD benches). rshunt helped once
       and then failed on a variant.
     - Benches ramp every supply from 0 to vdd and start from that power-up.

   * - Benches
     - signoff refused a crossing of R and C on decks that never name
       res_scale or cap_scale (pfd, pump, filter, ring, bias).
     - Each deck reads back the scale it uses, or names it in a .csparam line.
   * - Benches
     - In this ngspice build both rusage and the analysis time report wall
       time (4.02 s reported against 2.01 s of user and system time with a
       busy core), so the CPU report gave wall time.
     - Each deck ends by printing its CPU time from /proc through
       tildar.cputime, which fails on a run without it.
   * - PFD bench
     - The zero-phase charge read -0.32 to -0.44 fC because the dummy node
       was still settling from power-up (about 2 ns).
     - The dummy node starts at the held vctrl, and charges are taken against
       zero phase.
   * - Output buffer bench
     - A repeated PWL stand-in stopped a 50 ns run with "timestep too small",
       and with every stand-in powered at DC the operating point failed at ss
       and -40 °C.
     - A pulse source with negative delay, and stand-ins that power up from a
       20 ps ramp and settle for 20 ns.

2. Loop
=======

The loop was closed first on behavioural blocks (``benches/behavioural_loop.sp``),
which gave fc of 48.5 MHz at 5 GHz and 25.0 MHz at 2.5 GHz against 48.4 and 24.8 MHz
from the linear model (``tildar/loopcalc.py``). It was then run with every block on
transistors except the ring, which was a behavioural phase integrator in a run kept
outside the project, and last with every block on transistors.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Step
     - Failure and cause
     - Fix
   * - Behavioural loop
     - With a 1 ps maximum step the XSPICE bridges put every edge on a 1 ps
       point, so the error moved in 3.3% steps and the overshoot read 11.5%.
     - 0.2 ps maximum step, waveforms resampled to 1 ps before writing.
   * - Behavioural loop
     - Fitting the error response without an offset read fc 13% high, because
       the PFD delivers each error as one charge packet at its edge.
     - The fitted step is placed half a ref2 period before the first edge.
   * - Loop bench, behavioural ring
     - The operating point failed in one of the band-search runs (gmin and source
       stepping both failed), and ngspice still exited 0.
     - Every loop run starts from a power-up ramp with uic, and the bench checks
       that each run reached its stop time.
   * - Loop bench, transistors
     - The preset runs measured the ring while the preset buffer was still
       recovering from power-up, so the gain read low and the lock voltage
       predicted from it gave 4.80 GHz instead of 5.00 GHz.
     - The preset runs last 7 ns and measure after 5 ns. The lock voltage is
       found on the free-running ring by a secant search.
   * - Loop bench, transistors
     - The first fb edge after loop closing moved by 16 ps between the alignment
       run and the locked run, so the start error was not 30 ps. The PFD keeps
       switching the pump's steering devices while cp_en is low, and their
       feedthrough on vctrl depends on the reference's timing.
     - The reference delay is aligned in the same runs that find the lock
       voltage, until the error is 30 ± 2 ps and the frequency within 0.1%.
   * - Loop bench
     - The stop-time check compared against ngspice's six-digit echo with a
       relative tolerance of 1e-6 and failed a complete run.
     - Tolerance of 1e-4 of the stop time.

   * - Loop bench, transistors
     - The bench started at the lock voltage with 0.007% of frequency error,
       so a free-running ring read 18 to 24 ps and passed the row.
     - The bench closes from the middle preset with the logic's band and trim,
       and settles for 5·R·C1 before its error window. A run by hand with
       cp_en held low read 402 ps at tt.
   * - Loop bench, transistors
     - With the pump's unit at 1.24 uA the bench, still trimming by 16.08
       over the relative gain with codes to 31, read 37.2 ps at ff.
     - The trim constant is worked from the pump's and the bias's ratios in
       ``rtl/tildar_pkg.sv`` (2635), and the bench applies the logic's rule:
       11.2 ps at ff (loop bench, CI run at commit d39a0d7).
   * - Loop bench, transistors
     - In the calibration runs vctrl sat 22 mV below the middle preset at tt
       (0.286 against 0.309 V), while the buffer's output was right. The PFD
       keeps switching the idle pump's 48-fin output devices, whose floating
       sources dump charge onto vctrl, and the 2-fin switch from the preset
       buffer could not hold it. The gain step read 10% short.
     - A 16-fin switch holds vctrl within 2.6 mV (8 fins: 4.9 mV), in a
       calibration run by hand at tt, band 2. It adds 1.7 fF to vctrl.

3. Rows missed on the way
=========================

Each run of a row that missed is listed below with its figure, so that the
attempts at a row can be counted.

.. list-table::
   :header-rows: 1
   :widths: 14 10 38 38

   * - Row
     - Attempt
     - Run and figure
     - Cause and change
   * - spur_input
     - 1
     - Loop bench at tt with the first ring (locked in band 2 at 0.369 V):
       -33.9 dBc against -35 dBc.
     - The local ring gain at the lock point was 1.8 times the average that the
       trim used, so the loop bandwidth and the input spur were high. The ring
       was made linear (section 1).
   * - spur_input
     - 2
     - Loop bench at tt with the linear ring: -40.4 dBc, and -39.9 dBc at ff,
       -41.7 dBc at ss. Met.
     - None.
   * - lock_corners
     - 1
     - Loop bench at ss with the first ring: 27.1 ps against 25 ps, still
       settling after 160 ns.
     - Low local gain at the ss lock point (section 1). The linear ring gave
       15.2 ps at ss, and the ring with feed-forward pass gates 16.8 ps. Met.
   * - outbuf_duty
     - 1
     - Output buffer bench driven by the first ring: 36 to 41%.
     - Ring duty (section 1). 48.4 to 50.9% with the second ring. Met.
   * - lock_corners
     - 2
     - Loop bench at ff with the 1.24 uA pump unit and the old trim rule:
       37.2 ps.
     - Trim constant from the RTL package with the logic's rule. 9.4 ps at
       tt, 9.5 ps at ss and 11.2 ps at ff (loop bench, closed from the middle
       preset, CI run at commit d39a0d7). Met.
   * - outbuf_duty
     - 2
     - Output buffer bench at ff with the replica-biased buffer: 53.12%.
     - Output PMOS of 17 fins: 52.70%. Met.
   * - band_hold
     - 1
     - Ring bench by hand with the band held, first ring: a band chosen at
       -40 °C and 0.735 V tops out at 4.52 GHz (ss) and 4.58 GHz (ff) at
       125 °C and 0.665 V.
     - Supply pushing of about 10% of the band's top for -5% of vdd.
   * - band_hold
     - 2
     - Drift bench with the middle preset at 0.44·vdd and the ring that
       starts from the latched state: -13.7% at tt, -12.5% at ss, -11.6% at
       ff. The 5.0 GHz band chosen at -40 °C and 0.735 V binds.
     - Pushing of 6.5 to 6.8% for 5% of supply, and the bank's step of about
       17% near 5.0 GHz.
   * - band_hold
     - 3
     - Drift bench with the supply-compensated ring reference (ring_pushing
       attempt 9): -15.0% at tt, -16.8% at ss, -20.8% at ff. A 2.5 GHz band
       chosen at 125 °C and 0.665 V runs 2.87 to 4.05 GHz at -40 °C and
       0.735 V (tt).
     - The compensation follows temperature, so the held band moves with it.
       Reverted. Band hold needs both a supply-independent ring current and a
       band step near 5.0 GHz well under 17%, which a binary bank of equal
       unit capacitors cannot give over a 5:1 range.
   * - band_hold
     - 4
     - Drift bench with the regulated head: 9.27% at tt, 6.60% at ss, 4.52% at
       ff (CI run at commit 481846c).
     - Met. The regulated head takes out the pushing (0.5 to 0.7%) and the
       temperature drift (the ring at fixed vctrl moves 0.4 to 2.4% from -40
       to 125 °C, runs by hand at tt, bands 0 and 15), which leaves room for
       the bank's step.
   * - ring_pushing
     - 1 to 5
     - Scratch transients at tt, band 1, vctrl 0.45 V, -5% of supply: first
       ring -6.1%, 12-fin cross-coupling -5.5%, Nfix gated from a fixed
       0.7 V -5.5%, Nhead of 144 and 40 fins -5.1% and -4.5%.
     - The ring itself pushes only 0.1% from an ideal tail current. The
       starving current moves with vdd.
   * - ring_pushing
     - 6 to 8
     - Same runs with an ideal reference: cascoded tail -3.8%, stacked tails
       -2.4% and -4.3%, heads and tails at a quarter of the current density
       -2.5%. The head has only 0.13 to 0.17 V across it.
     - The fixed share of the V-to-I reference (Nfix on vco_en) carries 175 of
       180 uA at the middle preset and moves ±7% for ±5% of vdd.
   * - ring_pushing
     - 9
     - Scratch transients at the middle preset, ±5% of supply, tt, ss and ff:
       tuning from the PMOS half alone (-3.2/-4.8/-1.9%), and a near-threshold
       rvt stack gated by vbn that cancels the supply term (-1.9/-1.6/-0.8%
       for -5%, but -3.6% for +5% at ff). The drift bench read 1.8, 1.5 and
       0.8%.
     - The compensated ring raised Kvco/f to 2.13 /V at ff and 125 °C and cut
       the overlap to 1.3% at ss and -40 °C (ring bench crossings), so it was
       reverted. A ring current that ignores vdd needs a reference that does
       (a cascoded constant-gm cell or a regulated ring supply).
   * - ring_pushing
     - 10
     - Drift bench with the regulated head: 0.48% at tt, 0.69% at ss and
       0.46% at ff (CI run at commit 481846c).
     - Met. The head is a copy of a replica whose current is vrep over a
       resistor plus a tuning share from vctrl, both referred to vss, and an
       amplifier holds the replica's drain at the head voltage.
   * - ring_span_typical_high
     - 1
     - Ring bench at tt: fmax 7.56 GHz against the plan's 7.7 GHz.
     - More gain would raise it, but Kvco/f at ss and -40 °C is already
       1.54 /V and fmin at ff has 3% of margin under 2.5 GHz. Open.
   * - ring_span_typical_high
     - 2
     - Ring bench at tt with the regulated head: 1.60 to 8.24 GHz (CI run at
       commit 481846c).
     - Met. The slvt stages give more speed at the head's 0.33 to 0.45 V.
   * - model_agreement
     - 1
     - Loop bench at tt (``signoff sim``, band 2, trim 29): step_error_pct
       22.6%, the model's fitted bandwidth 48.3 MHz against 39.4 MHz for the
       transistors, peak difference 13.7%.
     - The model's pump gave its DC current for a pulse of any length. In the
       transistor loop the charge per picosecond of error falls from 0.96 of
       the DC current near lock to about 0.7 at 20 to 37 ps, on the up side.
   * - model_agreement
     - 2
     - The model's step run by hand against the transistor response of the CI
       run at commit 481846c (tt, band 2, trim 30): 10.6%, bandwidths 45.2
       against 40.9 MHz, peak difference 8.0%.
     - The model's pump current now follows the age of each pulse, fitted from
       a run of the PFD into the pump at seven phase errors (0, ±10, ±20,
       ±35 ps) at the corner, and the open-loop gain takes the charge gain near
       lock.
   * - model_agreement
     - 3
     - CI run at commit 43c0b99: 11.4% at tt, 26.9% at ss and 22.6% at ff. The
       model's settled offset read 14.7 ps at ss, and its cold start at ss and
       312.5 MHz held a 33 ps error, so lock_time_low gave no figure.
     - The up and down shapes differed below the reset width, which put
       charge into every cycle at zero error. The up slopes at ss also dip and
       rise again with the error (0.78, 0.44 and 0.79 over 0 to 35 ps, the same
       with six settling cycles as with three), which one curve of current
       against pulse age cannot follow. Both pulses now share the charge gain up
       to the reset width, and a slope is never taken to rise with age. The
       model's step runs by hand against the transistor responses of that CI
       run then read 11.2%, 18.9% and 20.4% at tt, ss and ff, and the cold
       starts at ss lock in 4.10 and 2.18 µs.
   * - model_agreement
     - 4
     - CI run at commit 6c77647: 13.5%, 19.4% and 20.5% at tt, ss and ff. The
       charge deck drove the PFD with ideal 15 ps edges through 200 Ohm, at
       code 32 with tracking off into 2 kOhm and 100 fF, and the running
       minimum turned a measured up slope of 0.79 into 0.44 at ss. The
       transistor step was timed from 0.37 to 0.41 ns before its first stepped
       ref2 edge and the model's from 0.41 to 0.45 ns.
     - The charge is fitted on a slice of the loop (doubler from 500 Ohm, PFD
       with fb from tildar_div4, pump at trim 30 with tracking on, tildar_lpf
       in loop mode, vctrl and C1 at the middle preset), 19 errors from -45 to
       +45 ps, each held two cycles, after 20 cycles at zero error; the curve is
       kept as measured, the slice's zero-error charge sets the shares before
       the reset width, and both steps are timed from their first stepped
       edge. The model's step runs by hand against the transistor responses of
       that CI run read 5.6%, 10.7% and 9.0%, with offsets 0.4, 0.6 and 1.2 ps
       from the transistors'. A first slice with 5 cycles at zero error read a
       dead zone at ss (slope 0.004 from -5 to 0 ps): the bias and the pump's
       replica amplifier were still settling from the supply ramp, and the
       slice now fails when the zero-error charge still moves by more than
       20 aC over two cycles at the end of its lead. Met: the CI run at commit
       5a651e7 read 5.6%, 10.7% and 9.1% at tt, ss and ff.
   * - static_phase_error
     - 1
     - Offset bench at tt, cells of commit d3c8998, 30 seeds: worst 48.9 ps
       (seed 26), mean +4.5 ps, sigma 14.1 ps.
     - The pump's replica amplifier offset holds the dummy node off vctrl,
       about 0.8 ps a mV at the nominal current, and the bias cell's 2-fin
       mirrors move the pump current by about ±40%, which scales the error.
       The amplifier's input pair was made 32 fins with 16-fin loads and the
       bias pmos mirrors four times wider.
   * - static_phase_error
     - 2
     - Offset bench at tt with that change: 12.0 ps. The bias bench then read
       a preset step of 176.8 mV at ss against 160 mV.
     - The wider bias mirrors moved the bias current, so they were taken out
       and the amplifier's pair made 64 fins with 32-fin loads.
   * - static_phase_error
     - 3
     - Offset bench at tt: 12.9 ps, but the pump bench read 68.6 mV of dummy
       hold at ss (49.7 mV with the 32-fin pair) against 25 mV.
     - A wider single-device pair lowers Vsg, and Nhold loses its gate drive
       at ss. Each side of the pair is now a stack of three 10-fin devices,
       which keeps the old pair's Vsg, with 16-fin loads (commit db6dc47). Met
       at every corner: 13.7, 13.5 and 22.4 ps at tt, ss and ff (offset bench,
       commits 76df111, db6dc47 and 4fe1627, the same cells).

4. Model and logic
==================

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Part
     - Failure and cause
     - Fix
   * - Model
     - An adc_bridge places its event on an analog time point, so the ring's
       edges moved with the step size and the PFD pulse widths were quantised.
     - The oscillator bounds its step to place a time point 1 ps past each
       rising crossing. Against a run held to 0.2 ps steps the phase errors
       differ by 0.19 ps at most (step run at tt).
   * - Model
     - The dac_bridge sets no breakpoint at the end of its ramp, which moved the
       settled offset by 0.4 ps.
     - A 3 ps RC between the bridge and the pump source.
   * - Model
     - The pump source had no compliance, so vctrl ran to 2.08 V with the ring
       held slow and to -0.51 V after the reference stopped (logic bench cases).
     - Each pump branch fades to zero within 0.1 V of its rail.
   * - Logic
     - Verilator runs an asynchronous reset only on a falling edge of rst_n,
       and a d_cosim input that starts low gives none, so the logic never saw
       its reset in the model.
     - The d_cosim wrapper holds rst_n high until the first ref_in edge, so
       the model's low rst_n gives a falling edge. The logic is unchanged.
   * - Logic
     - The second divider toggles fb16 first, so (fb16, fbq1) steps through 00,
       10, 11, 01 and not 00, 01, 11, 10 as first assumed.
     - The counter selection decodes the order that the divider bench and the
       model show.
   * - Model decks
     - In a B-source expression ngspice pastes each brace in name by name and
       does not evaluate it, so ``v(sel0_a) * {preset_low - preset_middle}``
       read as ``v(sel0_a) * 0.248 - 0.309`` and the preset buffer drove vctrl
       to -0.309 V. Both cold starts raised search_fail (runs by hand at tt).
     - Each brace of a B-source holds one parameter, with the arithmetic
       outside it. A pytest case reads every B-source line under ``model/``.
   * - Model decks
     - The fitted pulse shapes were written on the union of the up and down
       ages, whose count follows the measured errors (19 knots at tt, where
       the error read as zero is +0.3 ps), so a deck with a fixed count of
       knots could not take them.
     - Each side keeps the knots of its own errors, ten at most, and the
       shorter side is padded with its last value 1 ps apart.
   * - Model step run
     - In the CI run at commit 1b9a29b model agreement at tt read 14.6%
       against 5.6% and 6.3% in earlier CI runs. The model's step run, at its
       free step, placed one fb edge 10.5 ps late about 19 ns after the step,
       and that single cycle set the peak difference. The fit's parameters
       moved by under 0.3%, and the same parameters in the former decks gave
       no such edge, so the glitch follows the run's step sequence.
     - The loop bench runs the model's step at a fixed 1 ps step: 5.70%
       (13 s of CPU) against 5.68% at 0.5 ps, 5.95% at 2 ps and 9.43% at 4 ps,
       on the fit and transistor trace of that CI run at tt (runs by hand).
   * - Model decks
     - With the tracked pump current as a table of its 12 swept points in
       place of the quadratic (M4), the planted fault pump_reference_half was
       not caught: the faulted model bench at ss stopped with "low: no lock
       within 7.0 us", so no row went from pass to fail (CI run on a branch
       that did not land, model agreement 5.4%, 11.5% and 9.1% at tt, ss and
       ff otherwise).
     - The quadratic is kept and M4 stays open until the faulted cold start
       is understood.
   * - Model decks
     - The same table tried again, with a cold start that does not lock
       printing its lock time as the run's length and its margins at the point
       reached. Under pump_reference_half the faulted 2.5 GHz cold start at ss
       again held no lock within 7.0 µs, because the doubled pump current puts
       its loop at 0.080 of fref2 with 53.7° of margin, and the bench printed
       its figures. bandwidth_high read 0.0817 against 0.05 at most, and
       0.0657 and 0.0618 at tt and ff, so the fault was caught at every corner
       (signoff sim of the patched copy, before the commit that brought the
       table).
     - The table stays, with row model_pump_at_lock. The faulted low end not
       locking is the fault's effect, not the model's.

5. Noise budget
===============

The failures met while building the noise bench are listed below, each seen in a
run of that bench at ss by hand before commit b8f3ded.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Part
     - Failure and cause
     - Fix
   * - Kicks
     - Kicks of 20 aC (0.1% of a 21 fC swing) lay under the 28 fs numerical
       edge noise, so Γ read 6.4 rms and the check of twice the charge 106%.
     - Each kick is 2% of the held node's C·V, taken from an .ac of the node.
   * - Kicks
     - With a guard of 1.5 periods the stage-node kicks still drifted by about
       -80 fs a cycle, because part of the charge lands on vhead and the
       regulated head recovers over about 5 periods.
     - Guards of 5 periods and a spacing of 7, with 32 kicks in place of 42 to
       hold the run's CPU.
   * - Kicks
     - A kick on p4's moving edge added a crossing, and the edge fit failed.
     - Edges from 2 ps before each kick to the end of its guard are left out,
       and a gap is allowed only across a kick.
   * - Run check
     - The end time printed with 6 digits could not show that a 44.19 ns run
       reached its stop time to the picosecond.
     - The end time is printed with 10 digits and the check requires them.
   * - State run
     - The run that saves every node on a 0.25 ps grid wrote 131 MB.
     - A 1 ps grid, merged into the last timing run.
   * - Timing run
     - With 1.5 ns of settling the ring read 0.26% fast (200.06 against
       200.59 ps).
     - 2.5 ns of settling.
   * - Kick run
     - At a 0.5 ps largest step the kick run took 396 s of CPU.
     - A 1 ps largest step, 200 steps a period.
   * - PFD path
     - With fb in phase with ref2, the nodes of both sides fell into both the
       up and the dn windows.
     - fb 100 ps after ref2 in the path run.

6. Doubled wire loads
=====================

The failures met in the doubled wire-load runs (``make wireload-report``) are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Part
     - Failure and cause
     - Fix
   * - Model fit
     - At ss with doubled loads the fit's band 0 run at the low preset held
       only 5 ring periods after settling, so the model bench stopped. Its run
       length assumed a period of 130 ps, and band 0 at the low preset runs
       near 200 ps at ss.
     - Band 0 is run for a 200 ps period, still at a 1 ps step (commit
       b29b06c).

7. Mismatch bench
=================

The failures met while building the offset bench are listed below, each seen in
a run of that bench by hand.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Part
     - Failure and cause
     - Fix
   * - Settling
     - The first form of the bench had not settled at 64 ns, because the R1·C1
       tail was still moving (seed 26 was 1.9 ps off a 240 ns run).
     - Each seed starts at its own lock point from an open run, and the closed
       run is corrected by the charge the pump still delivers.
   * - Open run
     - The open run alone missed by up to 5 ps, because the replica amplifier
       takes 2 to 3 ns to follow the I·R1 step on vctrl.
     - The closed run's charge correction.
   * - Step
     - Largest steps of 25 and 50 ps stopped with "timestep too small" at
       ref_in.
     - 10 ps.
   * - Run check
     - The end time is printed with six digits, so an exact comparison with
       the stop time failed.
     - Stop times on a 10 ps grid.
   * - Threshold check
     - At ff the delvtrand check read a leakage floor below 0.1 V at -40 °C,
       where the current does not rise with the gate.
     - The sweep is read above 0.1 V.
   * - Seed 5 at tt
     - No operating point with the new amplifier, in its batch or alone.
     - Rerun alone with 1 TΩ from every node to ground (under 1 pA).
   * - Netlist reader
     - The fin-count pattern accepted nfin=2.5.
     - Only whole fin counts are read.

8. Lock flag and control logic
==============================

The control logic's lock flag, outage handling and register writes failed the
cases of the third review (``doc/design_review.rst``, section 6). The failures
and their fixes are listed below. The draft rules were reviewed against the
cases before they were coded, and the figures of the drafts come from that
review's prototype runs of the Icarus ring testbench, unless said otherwise.

.. list-table::
   :header-rows: 1
   :widths: 18 44 38

   * - Part
     - Failure and cause
     - Fix
   * - Closing preset
     - A dead pump or PFD locked wherever the band's middle-preset frequency lay
       within about 1.2% of the target, because the loop closed at the middle
       preset and the count test cannot tell a free-running ring there from a
       locked one. A first fix closed from the far preset when the search count
       lay within 4 of 128, but the logic bench's dead loops at band middle
       references still locked (five cases, lock at 2.32 to 3.40 µs, commit
       c9e4a0b), and so did the model bench's at ss: the filter parked C1 at
       the middle preset whatever preset_sel chose, and only vctrl on C2 moved,
       so vctrl fell back to the middle preset within 75 ns of closing.
     - The park follower of tildar_lpf takes the selected preset, and the logic
       closes from the far preset always, after its gain window there. A draft
       that closed from the far preset with C1 placed there pulled the
       transistor loop at ss in from 16.5% below the target in 244 against
       214 ns (loop bench by hand on a working copy).
   * - Watchdog
     - ref_lost released itself when the heartbeat returned, before the logic
       had seen the outage, and the heartbeat toggled every cycle, which the
       fb16 samples alias at some band and reference pairs.
     - Acknowledged release and a heartbeat every 4 cycles. A draft with a
       heartbeat every 8 cycles and a 64-cycle watchdog let lock fall only
       0.37 to 0.46 µs after the reference stopped, so 4 and 24 were taken.
   * - Stretch test
     - A draft (advance above twice the previous plus 2) missed stretches
       of up to 3 reference periods at lock and fired falsely when a
       recalibration moved from a pinned slow band to band 8 (2.2 times the
       advance).
     - Advance above the previous plus a quarter plus 2, resting 4 cycles after
       a band, preset or cal_en change.
   * - Lock rise
     - A lock window ending on the first two logic edges after an outage used
       counts from before it, because the count reaches the sequencer through
       three registers, so lock could glitch high.
     - Lock rises 3 cycles after its test passes.
   * - Overrides
     - An override drove the band at once, and taking the trim at closing could
       mix two writes in one calibration.
     - Both are taken in when a calibration starts.

9. Benches
==========

.. list-table::
   :header-rows: 1
   :widths: 18 44 38

   * - Part
     - Failure and cause
     - Fix
   * - Divider bench edge counts
     - Edges were counted as mean(v)·length(v), which can come out at
       4 − 4.4e-16. At a 10 ps step every period check failed (15 and 2
       errors) although every period held 4 rises.
     - Counts are rounded to the nearest whole number.
   * - Divider bench step at ff
     - With a 10 ps largest step the low-end run stopped at ff with "timestep
       too small" at the clock buffer, at 0.72 and 15 ns. 8 ps also failed
       and 7 ps passed.
     - A 5 ps step, with the stop-time check reporting a short run.
   * - Noise bench head runs at ss
     - In the CI run at commit c979542 one frozen head state at ss (instant 9)
       needed gmin stepping, with ngspice reporting a singular matrix at vhead,
       which the bench rightly counts as an error. From 0 V the held ring
       leaves vhead without conductance. The calibration there had moved by a
       millivolt with the filter's new park buffer.
     - The head's free nodes start from the ring run's values (.nodeset). The
       bench at ss then read 1.74 ps rms, as before (by hand, commit 58188da).
   * - Noise bench pump deck at ss
     - With the pump's feedthrough cancel devices (drain tied to source) the
       pump deck stopped the bench at ss. ngspice reported a singular matrix
       at the cancel devices' inner nodes at its first guess and inside gmin
       stepping, which then completed. Stepping from the start, a 1 TOhm
       shunt on every node and the dummy node preset to vctrl all left the
       warnings, and the spectra moved by under 1e-7 between them.
     - The pump deck alone passes those warnings when the stepping completes,
       and a singular matrix anywhere else still stops the bench. The bench at
       ss then read 2.26 ps rms (by hand, commit 8f26ad8).
   * - Logic bench reference gate
     - The reference gate's PWL lost its 1 fs edge, because times printed with
       six digits made both times of a stop or a gap equal.
     - Times printed with 12 digits, checked by a deck test.
   * - Logic bench slow_ring
     - A stop at 3000 reference cycles came before the relock at about 3040,
       so the case failed.
     - A stop at 3200 cycles.
   * - CI wall time with the slice fit
     - The CI run at commit 5a651e7 took 2437 s, against 40 minutes. Each model
       fit waited about 290 s for its slice of the loop, one run of 58 ref2
       cycles at a 1 ps step (a 2 ps step moved the charges at ff by up to
       24 aC), and the faulted model bench of pump_reference_half ran two
       corners at a time, so its fault phase took 880 s against 494 s.
     - The slice runs as two runs side by side, errors up to ±20 ps and
       beyond, each with its own 20-cycle lead (commit 51b55b0). Later the
       slice starts from an operating point with the PFD reset and the
       dividers set, with a 4-cycle lead, and the disabled ring leaves
       vctrl: 57 to 64% less CPU (README section 4.5).
   * - Loop bench closing alignment
     - With every wire load doubled at ss (band 0) the loop bench stopped
       with 'no reference phase within 6 runs gave 30 ps at closing'. The
       phase at closing swung between 37.4 and 22.4 ps, because fb moved
       against the reference there and each step took the phase to move
       one for one with the reference delay.
     - Steps after the first are secant steps through the last two runs,
       held to a quarter of an input period (commit 8d5a7c9). The same case
       then closed at 30.26 ps on its sixth run.
   * - Logic bench with the gain slip planted
     - In the CI run at commit 58188da the fault gain_difference_swapped was not
       caught: the faulted logic never reaches GAIN_HIGH, so the outage cases
       that are placed by the events of lock_625 could not be built, the bench
       counted that as an error of its own and exited 1, and the sign-off run
       took the crash, not the logic_bench row.
     - Followers that a source run cannot place are counted as failed cases,
       since the simulator did its part. The faulted bench then printed 19
       failures and exited 0, and the fault was caught in the CI run at commit
       6c77647.

   * - CI wall time and CPU at commit 7ef877b
     - The CI run at commit 7ef877b on a clean clone took 2707 s and 286.9
       minutes of CPU on 8 cores, against 40 and 200 minutes, although it
       ended SIGNOFF PASS. Every bench took 1.3 to 1.8 times the CPU of the
       CI run at commit b347f87 with the same runs (pfd 111 to 131 s against
       63 to 74 s a corner, the loop bench 1075 to 1376 s against 868 to
       1058 s); the speed of the machine's cores was not measured, so the
       cause is not established. The largest costs are the loop and offset
       benches (18 to 23 and 16 to 22 CPU minutes a corner) and the model and
       flow faults, which rerun their benches.
     - Not mended: ci_cpu_time stays in signoff/pending with these figures.
       Since then each bench that needs the model makes its own fit, which
       adds about five fits to a CI run (README section 4.10).

   * - Noise bench time-out with its own fit
     - In the CI run at commit 83f8ed7, the first in which each bench makes its
       own model fit, the noise bench at ss was stopped by its 20-minute
       time-out: its fit took 15 minutes of wall time (14:47 to 15:02) at the
       lowered priority that it keeps beside the loop bench, with 8 cores
       busy, and the bench had reached its ring runs. The jitter row had no
       value and the run ended SIGNOFF FAIL, in 3289 s and 358.2 CPU minutes.
     - The noise bench's time-out is 45 minutes, as for the loop and logic
       benches, which also make their own fits. The run's cost stays open
       (ci_cpu_time).

   * - Offset bench alignment at ff
     - In the CI run at commit 30a22e9 the offset bench stopped at ff: its
       first alignment run at 625 MHz ended at 0.199 ns with 'timestep too
       small' at vdd_ana, and again from an operating point with the 1 TOhm
       shunt. The ring stand-in's gain read 7.615011 GHz/V against 7.615049
       GHz/V before, because the ring runs now go through the model's stepped
       ring deck (band 6 read 4.7703 against 4.7702 GHz). The deck of the CI
       run at commit acf04fe passes with its own cells file and fails with the
       new one, whose only difference is that gain (runs by hand), so the
       alignment run at ff sits on the edge of the simulator's step control.
       A 5 ps step and a reltol of 5e-4 on the shunted retry did not help.
     - Rows static_phase_error and static_phase_error_low had no value at ff
       in that run, so it ended SIGNOFF FAIL. A run that still stops short
       after its other retries is run once more with gear integration, which
       took the same alignment run at ff to its end (by hand, a 5 ps or 8 ps
       step did too); the trapezoidal rule stays the method of every run that
       ends. In the CI run at commit c57602c the first alignment run at ff
       stopped again, ran to its end with gear integration and aligned to
       0.05 ps, and both rows had their values at ff.
   * - Model bench pump check under a fault
     - In the same CI run the fault pump_reference_half was not caught: the
       faulted model bench at ff stopped because the pump check's first
       operating point (up alone, trim 31, vctrl 0.300 V) did not converge,
       and the bench rightly failed on the missing figure, so bandwidth_high
       had no value there.
     - The pump check starts every operating point with gmin stepping, as
       the offset bench's pump runs do. Rerun by hand from a copy of the
       faulted run's folder the check converged, and on the unfaulted ff
       folder it gave the CI run's figures to seven digits. The copy's
       netlist include was not traced, so whether it read the faulted pump
       is not established. In the CI run at commit c57602c the fault was
       caught (faults 4 of 4).
   * - CI wall time and CPU at commit c57602c
     - Third recorded attempt at ci_cpu_time. The model fit's ring run took
       6.9 Newton iterations a time point and the noise bench's ring run
       5.6, against 2.2 to 3.6 in the decks without the ring and in the
       whole loop: at ngspice's default abstol of 1 pA the fixed-step ring
       runs iterate on currents far below those that the ring carries
       (runs by hand with rusage on decks of the CI run at commit 2b063a0,
       whose spec phase passed 72 of 72 items and which was stopped before
       its fault phase ended).
       At 100 pA they took 3.2 and 3.0, the ring bench's frequencies moved
       by 25 ppm at most, the tuning pole by 0.65% at tt toward a run at
       reltol 1e-4 and not at ss, the kick run's edges by 10 fs, and the
       jitter estimate from 2.2595 to 2.2580 ps (schematic, the jitter an
       estimate; runs by hand and signoff sim runs). The loop bench read its
       spurs, phase error and power over the last 32 of 64 cycles after
       settling and followed the step for 64; read again over one 32-cycle
       window and a 40-cycle step from the same schematic waves, the input
       spur moved by 0.3 dB at most, the reference spur by 3.7 dB at ss
       (-72.8 against -76.4 dBc, limit -35 dBc), the step bandwidth by 0.7%,
       and the loop still settled 21 to 31 ns before the window.
     - Every deck that runs the ring on transistors sets abstol to 100 pA,
       and the loop bench takes the shorter windows; each model run prints
       its CPU. The CI run at commit c57602c ended SIGNOFF PASS in 2855 s
       and 277.8 CPU minutes, the ones at commits 318656b and 5ddc83e in
       2836 s and 278.3 minutes and in 2621 s and 260.5 minutes, with the
       same figures, against 300.7 minutes at commit 30a22e9 without the
       offset bench at ff; the spec phase's CPU was 13545 s against 14393 s
       there, about 16000 s with that corner added (estimate). At ss the shorter window reads the loop's offset
       about 1 ps before it has settled, so model_offset_agreement at ss
       read 1.73 against 0.60 ps (limit 5 ps). Not mended: ci_cpu_time
       stays in signoff/pending. The loop and offset benches are 58% of the
       spec phase, and what is left to cut there is what they measure (the
       settling from the preset at ss, 30 seeds at each end). The offset
       bench at ff took 412 to 521 s more than at tt and ss, with 20 seed
       runs whose operating point failed in their batch and alone and
       ended with direct iteration or a shunt; the flow, made twice, took
       1042 s a run.

10. Tuning bench
================

.. list-table::
   :header-rows: 1
   :widths: 18 44 38

   * - Part
     - Failure and cause
     - Fix
   * - Settling
     - 1.5 ns after enable the ring still drifts by about 0.07% a period (about
       0.7 ns time constant) and rises by about 0.01%/ns, which against a
       0.7% step read the time constant wrong by tens of percent.
     - A reference run with the same breakpoints, equal up to the step, and the
       response read from the difference of the two runs' edges.
   * - Instant part
     - A fit with a free instant part gave it negative (-18 to -23% at tt),
       because the response starts about 40 ps late through the replica,
       amplifier, head and stages.
     - Instant part with a pole, and dead time with a pole, fitted as separate
       shapes, the closer kept; the row reads the pole with the same lag.
   * - Joint fit
     - An instant part and a dead time fitted together trade against each
       other once the time constant is under a quarter period, and read a
       synthesised 47.5 ps pole 2% off.
     - The two separate shapes above.
   * - Reference check at ff
     - The enable edge kicks vctrl by about 1.5 mV at 0.5 ns, after the first
       output edge at ff, and the check of the reference run read from there.
     - The reference vctrl is checked only over the period before the step.
   * - Pole at ss
     - 345 MHz at ss, nearly the same in the 2.5 GHz band (336 MHz), so it
       comes from the head amplifier (2-fin tail, vbp node), not the ring's
       load. It would cost 8.7° at the 53 MHz crossover.
     - Not made: the lag is to be budgeted in the model, or the head amplifier
       made faster (tuning_lag_margin in signoff/pending).

11. Tuning path, pump charge and model margins
==============================================

The failures met while the ring's tuning path was made faster, the pump's
charge curve straightened and the tuning pole put into the model are listed
below. The tuning runs were made with the tuning deck at ss on the cells
before commit ce1444e, the slice runs with the slice of the loop
(``model/fit_slice.sp`` through ``tildar.model``) at tt on the cells before
commit aad485a, and the model runs with the model bench at commit af12d67.

.. list-table::
   :header-rows: 1
   :widths: 18 44 38

   * - Part
     - Failure and cause
     - Fix
   * - Head, Chead alone
     - Chead of 0.15 and 0.1 pF gave a tuning pole of 449 and 500 MHz at
       ss, because about 250 ps of the 460 ps lag does not depend on Chead
       (about 589 ps per pF of Chead, 3.6 ps per fF of Cbp, 70 ps neither).
     - Cbp cut as well.
   * - Head, amplifier current
     - A 4-fin amplifier tail gave 357 MHz, and twice the tail current cut
       only 15 ps of lag.
     - A smaller Cbp instead.
   * - Head, Cbp 25 fF
     - 428 MHz alone and 697 MHz with Chead 0.1 pF, because the Cbp share
       of the lag was still about 90 ps.
     - Cbp 12.5 fF.
   * - Head, wire load
     - Chead 0.1 pF with Cbp 12.5 fF gave 871 MHz at ss but 782 MHz with
       the wire loads doubled.
     - Chead 80 fF and Cbp 10 fF: 998 MHz, and 898 MHz with doubled wire
       loads (tuning bench at ss, commit ce1444e).
   * - Tuning bench at ff
     - The smaller head capacitors leave 0.13 mV of ring ripple on vctrl at
       ff, and the bench refused its reference run against a 0.1 mV limit
       on the held level.
     - The held level is judged on the mean of vctrl over each ring period.
   * - PFD, cut at the arm node
     - A device cutting the pass path next to the arm node left the slope
       at 0.689 of the mean at tt, because the pass node's charge still
       reached the slave while ref2 was high.
     - The cut placed next to the slave node.
   * - PFD, 2-fin reset stacks
     - With the cut gated by the slave reset and 2-fin NAND stacks the
       slope held at every corner (0.801 at ff), but the dead-zone gain read
       1.21 to 1.26 at tt and ss, the PFD missed an edge at 1.4 GHz at ss,
       and the reset pulse was 24.3 ps at ff.
     - 1-fin NAND stacks, an 8-fin arm pull-down and a 6-fin slave reset.
   * - PFD, delayed cut
     - The cut gated through two inverters after the slave reset passed
       every PFD row, but the slope dipped to 0.538 at tt, because the fight
       between the slave pull-up and the pass device returned for those two
       gate delays.
     - The cut gated by the slave reset directly.
   * - PFD, stronger reset alone
     - A 6-fin slave reset without a cut left the slope at 0.588 at tt and
       gave a reset pulse of 21 ps at ff.
     - The cut is kept.
   * - PFD, clock to output
     - 8 and 12-fin pass and cut devices left clock to up at 37.2 ps at ss,
       because the 4-fin arm pull-down limited it.
     - An 8-fin arm pull-down gave 32.4 ps.
   * - Model, tuning runs at 2.5 GHz
     - Tuning runs of 3 ns in the 2.5 GHz band hold only 7 ring periods
       after the step, and the pole fit needs 8.
     - The fit measures the 5.0 GHz band only. At tt and ss the 2.5 GHz
       band's pole was 7 and 10% lower, which costs under 0.4° at that
       end's crossover.
   * - Model, ring step
     - A 4 ps step on the band-15 ring runs lengthened the ring-to-fb delay
       by 0.8 ps at ff, which moves the model's settled offset.
     - Band 15 stays at 2 ps; band 0 runs at 2 ps (frequency -0.1%, delay
       +0.2 ps at ff).
   * - Model, small-signal gain on the old pump
     - With the mean of the local slopes in place of the chord, the model
       on the old pump read bandwidth_low 0.0239 at ff (gain 0.631 of the DC
       current against a chord of 0.742) and phase_margin_high 53.5° at ss
       (pole 421 MHz with 69 ps of delay).
     - The pump's charge curve straightened and the head made faster, after
       which the model bench read 0.0289 at ff and 58.5° at ss (model
       bench runs at ff and ss on the cells of commit aad485a with the head
       of ce1444e).
   * - Offset bench, ideal supplies
     - Seed 105 of seeds 101 to 130 stopped the bench at ff with 'timestep
       too small' at vdd_ana at 0.39 ns, in its batch and alone with the
       shunt, while every supply was an ideal source at 0 Ohm.
     - Supplies through 1 Ohm of package and grid into 200 pF of decoupling,
       and controls through 2 kOhm (commit a9d4f4f). Seeds 101 to 130 at ff
       then ran to the end.
   * - Offset bench, operating points at ff
     - With the pump's cancel devices, seed 7's up state found no operating
       point by direct iteration (a singular matrix at the dummy's cancel
       device), seeds 1 and 13 failed it in their batch and alone, and
       seed 119's dn state was left unsolved by gmin stepping.
     - Every deck starts with gmin stepping. A run that fails in its batch
       is run alone, then by direct iteration, then with a shunt, and a
       pump state left unsolved is solved alone the same way (commits
       910d479 to 238d0e8). At ff gmin stepping still fails at the second
       divider's nodes for 28 of the 124 runs, which direct iteration
       solves (signoff sim at commit 238d0e8).
   * - Offset bench, split echo lines
     - At tt the bench stopped with '0 lines of dn for seed_13', because
       ngspice's notes on stderr, written into the same log, split the
       echoed current after gmin stepping. Closing each value with a
       semicolon (commit bb7bec6) did not cover a note written inside the
       line.
     - stderr goes to a file of its own (commit eb08d2a), and the bench at
       tt then ran to the end.
   * - Static phase error at 2.5 GHz
     - On the pump and PFD of commit 9d06d94 the offset bench at 312.5 MHz
       at ff read 26.09 ps worst of seeds 1 to 30, with the supplies
       through the package, against 25 ps. Seeds 101 to 130 at 625 MHz read
       50.95 ps (seed 123, pump gain 9.1 µA at its lock point), because a
       seed whose offset fell in the flat part of the charge curve saw
       almost no pump gain.
     - The linear charge curve of the rows above. At commit 238d0e8 the
       bench at ff read 13.11 and 18.94 ps at 625 and 312.5 MHz, and 8.61
       and 11.55 ps with seeds 101 to 130 (signoff sim runs by hand).
