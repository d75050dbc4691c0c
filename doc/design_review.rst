=============================
Tildar design review findings
=============================

1. Findings on the plan
=======================

The plan was reviewed before design work began. Each finding is listed below with
its failing case, its severity, the fix that was taken into the plan, and the test
or run that covers it in this project. A finding whose test belongs to a part that
is not built yet says so, and that part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Presets taken wholly from bias current times a resistor move by about
       x1.33 at ss and 125 °C, so the high preset (0.53 V) leaves the window
       (top 0.415 V), and the low preset drops under 0.20 V at ff and -40 °C.
     - Serious
     - The middle preset comes from a vdd divider. Only the low-to-high step
       (about 0.12 V) is made by the bias current in a resistor.
     - Bias bench (``bias``) prints each preset, the window ends and both margins
       at every corner. The crossings are run outside CI.
   * - R2
     - Preset steps settle through R and C1 (tau 100 to 200 ns) against 25.6 ns
       of settle time, so the gain step reads 17 to 40% short and the trim comes
       out high.
     - Serious
     - The loop is open during calibration. R-C1 is parked at the middle preset,
       and a buffer drives vctrl alone. Settle time is set in nanoseconds.
     - Filter bench (``filter``) measures vctrl settling to 1% after each preset
       step at every corner. The model parks R-C1 through the park resistance
       and drives vctrl through the buffer's output resistance, both fitted at
       each corner (model bench).
   * - R3
     - A one-sided binary search can leave the target 11% from the chosen band's
       middle-preset frequency, beyond the reach of the slow corner.
     - Serious
     - The neighbouring band on the other side is counted too, and the band
       whose count is nearer the target is kept.
     - The loop bench calibrates this way before each transistor run. The logic
       bench's cases lock_625 and lock_312 check band and trim against the
       rules, and the model bench's cold starts at 312.5 and 625 MHz run at
       every corner (rows lock_time_low and lock_time_high).
   * - R4
     - At 0.6 /V a 128-cycle window gives only 11.5 fb16 counts of gain, so the
       trim is off by up to 17% and the bandwidth reaches 0.053 of fref2.
     - Serious
     - The count is kept in units of fb through the second divider's Gray
       state, the window gives at least 40 counts, and the division is rounded.
     - GAIN_COUNT is 160 logic cycles, which gives 40.7 counts at 0.6 /V and
       the least preset step (106 mV, ff). Logic bench cases gain_low and
       gain_high (0.6 and 1.5 /V) check the trim and the trimmed bandwidth,
       and the model bench's bandwidth rows run at every corner. At 0.6 /V and
       106 mV the rule asks for code 81, beyond 63 (trim_span_low_gain in
       ``signoff/pending``).
   * - R5
     - The planned span ignored the band capacitors' spread and the fast card,
       so range_low fails at ff.
     - Serious
     - The typical span is centred at 1.65 GHz or lower up to 7.7 GHz or higher.
     - Ring bench rows at every corner in CI, and the ring bench run once at
       ss and -40 °C and at ff and 125 °C (README, section 4.2).
   * - R6
     - Model agreement by settling time jumps between 64 and 180% for a 2%
       bandwidth difference at ff.
     - Serious
     - Agreement is the larger of the fitted-bandwidth difference and the peak
       difference of the normalised phase-error responses.
     - pytest cases of the bandwidth fit on two synthesised responses of known
       bandwidth ratio, in both orders (tests/test_stepfit.py and
       tests/test_loopbench.py). The loop bench prints step_error_pct at every
       corner (row model_agreement).
   * - R7
     - The CI time did not close (about 65 minutes against 30).
     - Serious
     - Model fits measure only what the model needs. The transistor loop starts
       at the lock point with a 30 ps error.
     - The loop bench prints its CPU time and its cost per time step. .ci/run
       prints each bench's CPU time, and the README states the wall time of the
       last CI run.
   * - R8
     - A reference just outside the range that the ring still reaches cannot be
       flagged.
     - Moderate
     - search_fail means beyond the ring's reach. The failing case runs at about
       150 MHz.
     - Logic bench case range_150 (search_fail, no lock) and case range_700,
       which locks at the typical corner (band 1). A model sweep of the
       reference is not run yet.
   * - R9
     - The second divider runs at 0.3 to 1.25 GHz, below the divider budget, and
       its dynamic nodes must hold for up to 1.6 ns.
     - Moderate
     - The second instance works from 0.3 to 2.5 GHz with keepers enabled on its
       dynamic nodes.
     - Divider bench (``divider``) runs both instances at both ends of their
       input ranges at every corner, and at the crossings outside CI.
   * - R10
     - With 20 fF of vctrl parasitics on top of C2 and 80 ps of loop delay the
       phase margin at ss is 54.9°.
     - Moderate
     - C2 of 115 fF includes the parasitics (drawn 95 fF) and the loop delay is
       held to 50 ps.
     - The model bench's phase-margin rows at every corner, with C2 fitted from
       the filter, pump and ring at the corner (115 fF at tt) and the divider
       and PFD delays from their runs. The vctrl_cap bench holds the
       parasitic under 20 fF.
   * - R11
     - The input spur has about 3 dB of margin at ff with a 49% duty input.
     - Moderate
     - fc is held near fref2/25 and the C2 to C1 ratio is kept.
     - Loop bench spur rows. spur_input and spur_reference run at every corner.

2. Second review of the plan
============================

A second reading of the plan found the cases below. Each was worked through by
hand or by the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Lock is judged by a count error of 8 in one 32-cycle window, which is
       6.25% of frequency. A loop whose vctrl has hit its limit with the ring
       4% slow counts about 123 of 128 edges per window, so lock stays asserted
       while the clock is wrong. A dead pump or PFD also shows lock, because the
       band search alone leaves the ring within about 5% of the target.
     - Serious
     - The difference between the fb count and four times the logic-cycle count
       accumulates across windows. Lock is asserted only while that sum stays
       still, and is cleared when it drifts by 8 (section 3 of the logic
       description).
     - Logic bench cases slow_ring (ring held 1% slow from the first lock:
       lock falls, the logic recalibrates and locks again), dead_pump, and
       dead_pump_band3, 4, 5, 7 and dead_pfd at band middle references (lock
       never asserted; the last five miss, see the logic description,
       section 9).
   * - S2
     - The band is chosen once at start-up. A ring that drifts with temperature
       or supply at fixed vctrl can use up the reach left between the lock point
       and the end of the tuning window, after which the pump loses headroom.
     - Serious
     - Holds, and is open. A band chosen at -40 °C and 0.735 V no longer
       reaches 5.0 GHz at 125 °C and 0.665 V at ss (band 1, 4.52 GHz at the
       window top) or at ff (band 6, 4.58 GHz). At tt band 2 keeps 5.0 GHz
       with under 1% to spare. The drift is mostly from the supply: the
       band's top falls about 10% for -5% of vdd, as the ring slows and the
       window top moves down. Fixed later by the ring's regulated head (L2):
       band hold is met at every corner.
     - Ring bench run by hand with the band held, across -40 to 125 °C and
       0.665 to 0.735 V at tt, ss and ff. The drift bench now holds it as row
       band_hold (section 4, L2).
   * - S3
     - The second divider's stage code and the fb16 Gray counter together are
       not a Gray code. At the stage wrap the counter's bit changes later than
       the stage bits, so a read in between is 4 counts low, enough to put the
       trim 12% high at the lowest ring gain.
     - Serious
     - Two Gray counters are clocked on opposite edges of fb16, and the sampled
       stage code selects the one that is not near its transition (section 2 of
       the logic description).
     - Logic bench cases stage_half and stage_late (0.5 and 0.9 fb periods of
       stage-to-counter delay in the model's divider), and a pytest case of the
       logic around an ideal loop in Icarus that checks the count on every
       logic cycle (tests/cases/logic/loop_tb.sv).

3. Review of the changed plan
=============================

The plan was changed after the first transistor loop (ring start, supply pushing
and band hold, the loop bench's start, the trim rule, the logic's lock and retry
rules) and read again against the first loop's figures. The cases below were
worked by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - Closing from the middle preset leaves up to half a band step of
       frequency error, about 255 ps of peak phase, which decays with the slow
       pole near the zero (about 49 ns at ss). After the old 60 ns the error in
       the last 32 cycles is still about 26 ps at ss.
     - Serious
     - The loop bench settles for 5·R·C1 at its corner, counted in reference
       cycles, before the error window.
     - Loop bench (``loop``) at tt, ss and ff, closed from the middle preset:
       113, 162 and 72 input cycles of settling.
   * - A2
     - Model agreement judged on the closing transient needs the model's
       middle-preset frequency within 0.19%, because the closing carries 32 ps
       of peak error per 1% of frequency.
     - Serious
     - Agreement is judged on a separate 30 ps reference step, applied once
       the loop has settled.
     - The loop bench applies the step after its error window, runs the
       model on the same step at its band, trim and settled vctrl, and prints
       step_error_pct (row model_agreement).
   * - A3
     - A 5-bit trim cannot span the spread of (Kvco/fout)·ΔV, about x2.1 over
       the corners and more at the crossings, and code 16 rounds by 3.1%.
     - Serious
     - A 6-bit trim whose unit keeps the code between 16 and 63.
     - Pump bench at the corners and crossings at code 63. The code that each
       case needs (23.7 to 33.5) is an estimate from the pump's measured unit
       and earlier ring gains. The model's bandwidth rows at every corner and
       the logic bench's gain cases.
   * - A4
     - With the middle preset at the window centre a band chosen at 0.735 V
       keeps only about +9.8% of reach at 0.665 V, against a target up to 7.5%
       above the middle-preset frequency, before any drift.
     - Serious
     - The middle preset moves to 0.44·vdd, the ring's supply pushing is to be
       brought near zero, and the drift bench measures what is left.
     - Bias bench row preset_middle_ratio. Drift bench (``drift``) row
       band_hold at every corner, met with the regulated head (section 4, L2).
   * - A5
     - A start test from the state with both sides equal measures round-off in
       a noiseless run.
     - Moderate
     - vco_en low forces a differential state, and the latched start is run
       with one stage offset by 10 mV.
     - Ring bench start_ns (row ring_start) at every corner.

4. Findings on the first transistor loop
========================================

The first loop's netlists were read and run in short cases after it landed. Each
finding is listed below with its fix and the run or test that holds it. Figures
are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - With vco_en high through the supply ramp (tt, band 1, vctrl 0.45 V) the
       ring sat still with each side equal, because the eight inverters form an
       even loop and the quarter-strength cross-coupling could not break it.
     - Serious
     - Cross-coupled inverters of 12 fins, half the main inverter. vco_en low
       forces p1 high and n1 low.
     - Ring bench start_ns (row ring_start). Every band run starts from the
       latched state with p1 10 mV above n1, and one run starts from vco_en
       rising: 1.71, 2.47 and 0.82 ns at tt, ss and ff with the regulated
       head (CI run at commit 481846c).
   * - L2
     - The ring moved -6.6% for -35 mV of vdd at fixed vctrl (ss, 125 °C, band
       1), so a band chosen cold at high supply lost 5.0 GHz hot at low supply.
     - Serious
     - The middle preset moved to 0.44·vdd, and the ring runs from a
       regulated head: the head copies a replica whose current is vrep over a
       resistor plus a degenerated tuning share from vctrl, all referred to
       vss, and an amplifier holds the replica's drain at the head voltage.
       The stages are slvt and the output stages run from the head. Nine
       earlier attempts are in ``doc/failures.rst``, section 3.
     - Drift bench rows band_hold and ring_pushing: pushing of 0.48, 0.69 and
       0.46% and band hold of 9.27, 6.60 and 4.52% at tt, ss and ff (CI run
       at commit 481846c).
       Ring bench crossings: Kvco/f 1.30 to 1.39 /V at ss and -40 °C. At the
       passive crossings Kvco/f reaches 1.66 /V (ff, R and C x1.2) and the
       overlap falls to 4.4% (ss, R and C x0.8), listed as ring_crossing_rc.
   * - L3
     - The loop bench started at the lock voltage with 0.007% of frequency
       error, so a free-running ring read 18 to 24 ps and passed.
     - Serious
     - The bench closes where the logic leaves it: its band and trim, vctrl
       and C1 at the middle preset, 30 ps at closing, 5·R·C1 of settling, 64
       input cycles, then a 30 ps reference step.
     - Loop bench rows lock_typical and lock_corners. pytest case with fb
       running free from the same start, which fails the row. A run by hand
       with cp_en held low read 402 ps at tt.
   * - L4
     - The bench's trim divided 16.08 by an exact relative gain, not a
       register constant by a count difference, so ss and ff ran about 0.81
       and 1.16 times the product's bandwidth.
     - Serious
     - The trim constant, windows and trim width live in
       ``rtl/tildar_pkg.sv``. The bench reads them and applies the integer rule
       to whole counts of the logic's windows.
     - pytest cases of the package reader and the trim rule, the package
       compiled in Icarus and linted in Verilator, and the loop bench at every
       corner.
   * - L5
     - phase_error_ps was printed with its sign, so a good -12 ps failed.
     - Moderate
     - The magnitude is printed, and the signed value as
       phase_error_signed_ps.
     - pytest case with a negative error.
   * - L6
     - An error window over the whole run, power from vdd_ana alone and a spur
       window over the settling all passed the tests.
     - Moderate
     - Synthesised cases: a decaying error, unequal currents on the four
       supplies, a tone only during settling.
     - pytest. Each of the three changes, applied to a copy, fails a case.
   * - L7
     - Budgets printed but not held: PFD dead zone, vctrl parasitics, output
       swing, ring Kvco/fout and the bias.
     - Moderate
     - Project rows pfd_dead_zone_up and pfd_dead_zone_dn, vctrl_parasitic,
       outbuf_swing_low and outbuf_swing_high, ring_gain_low and ring_gain_high, bias_pump_current,
       preset_step and preset_middle_ratio.
     - PFD, vctrl_cap, output buffer, ring and bias benches at every corner.
       Kvco/fout at ss, -40 °C and 0.665 V is 1.54 /V (ring bench crossing),
       listed as ring_gain_cold.
   * - L8
     - The PFD was a precharge type with no designed reset delay.
     - Moderate
     - Pass-transistor master-slave flip-flops. The NAND clears the slaves
       first and, one inverter later, the masters.
     - PFD bench with the real pump as load: reset 26.4 to 49.0 ps, slave
       reset 4.2 to 7.1 ps ahead of master reset (row pfd_reset_order), charge
       gain at ±2 ps 0.92 to 1.03 (dead-zone rows), at every corner and
       crossing.
   * - L9
     - The feed-forward pass devices slowed the ring by 7.9% and added to the
       latch.
     - Moderate
     - The pass gates are driven by ring nodes instead of vco_en (the gate of
       the device into p1 is p3), which cut their cost to 0.7% (5.625 against
       5.662 GHz at tt, band 1, vctrl 0.45 V). On the regulated-head ring they
       cost 2.1% (7.075 against 7.226 GHz, same case). They still do not add
       speed.
     - Ring runs by hand with and without the pass devices. Open
       (ring_feedforward in ``signoff/pending``).
   * - L10
     - The bias current moves +74% at ff, 125 °C, 0.665 V and -37% at ss,
       -40 °C, 0.665 V, and the pump was not run there at its highest code.
     - Moderate
     - Pump switches of 48 fins, outputs of 96 fins and a lvt hold device,
       sized at code 63 at the crossings.
     - Bias bench at the crossings (7.9 and 21.2 µA at icp) and pump bench at
       code 63 there: mismatch at most 4.5% and flatness at most 3.4%.
   * - L11
     - The pump's dummy node was not held during one-sided pulses, and the
       tracking gave its x1.30 mostly between 0.275 and 0.40 V.
     - Moderate
     - A replica amplifier holds the dummy node through an 80-fin hold device
       fed by a 1.5·Icp auxiliary source. Two tracking pairs with 8:1 fins,
       offset either side of the middle preset, straighten the tracking.
     - Pump bench row pump_dummy_hold (2.5 to 13.3 mV at the corners). The
       tracking departs from a straight line by 1.4% at tt but 4.8% at ff
       (pump bench, CI run at commit 43047aa),
       where the pairs' linear range shrinks in the cold, so it is only partly
       fixed (pump_tracking in ``signoff/pending``).
   * - L12
     - The output buffer needed a 10 MOhm resistor that the process cannot
       make, and its AC coupling did nothing on the ring's full-swing output.
     - Moderate
     - A replica inverter sets the first stage's bias through five
       transmission gates in series, behind a 40 fF coupling capacitor. The
       coupling re-centres a low or shifted swing (0.45 V input: 49.6% duty
       against 37.5% DC-coupled, tt) and does little on the ring's full-swing
       output (0.3 points at tt).
     - Output buffer bench rows outbuf_duty,
       outbuf_duty_standin, outbuf_swing_low and outbuf_swing_high,
       outbuf_power and outbuf_coupling at every corner, and once at each
       crossing.
   * - L13
     - In ring.sp a failed meas kept the last run's value, power used the
       magnitude of the current, settle_ns could not exceed the error window,
       the divider's ratio was a count that a /3 and /5 alternation passes,
       and the CPU report gave wall time.
     - Moderate
     - Every ring measurement is preset and checked, and ringpost needs one
       run at each window end of every band. Power is the negated mean
       current. An unsettled loop prints settle_ns as infinite with settled 0.
       The divider bench checks that every output period holds
       exactly four input rises. Every deck prints its CPU time from /proc.
     - pytest cases for each: ring_stale.csv and ring_extra.csv, the power and
       settling cases of the loop bench, the divider row divider_periods (a /3 and /5
       alternation gave 15 errors in a run by hand), and
       ``tests/test_cputime.py``.

5. Tests of the logic's rules
=============================

Each rule of the control logic (``doc/logic.rst``) is tested by a case of the
logic bench (bench ``logic``, row logic_bench) or by the Icarus reset test (row
logic_reset), as listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Rule
     - Test
   * - Clocking at ref_in/2 and reset release in each domain
     - Icarus reset test: no unknown output in reset, after release and on
       every register read
   * - Two Gray counters on opposite fb16 edges (section 2)
     - Cases stage_half and stage_late, and the ideal-loop pytest case
   * - Lock on the running count difference (section 3)
     - Cases slow_ring, dead_pump, dead_pump_band3, 4, 5, 7 and dead_pfd,
       lock_625 and lock_312 (lock held)
   * - Recalibration after loss of lock and the reference watchdog
     - Cases reference_loss (lock cleared within the watchdog's time),
       outage_gain and outage_locked (a fresh calibration after each outage)
   * - Band search, neighbour check and search_fail
     - Cases lock_625, lock_312, range_150 and range_700
   * - Gain count and trim rule
     - Cases gain_low, gain_middle and gain_high, and the pytest case of the
       trim divider against the package's trim_code for every difference up
       to 2047
   * - vco_en retry and ring_fail
     - Case ring_dead (three tries, then ring_fail)

6. Third review: the lock flag and the control logic
====================================================

The control logic was reviewed with runs of the Icarus ring testbench and of the
model with the logic in d_cosim. The findings are listed below with the failing
case, the fix in the RTL as built (``doc/logic.rst``, sections 3 to 7), and the
tests. The pytest cases named here run the logic around the ideal loop of
``tests/cases/logic/loop_tb.sv``, and the three deliberate mutations under
``tests/cases/logic/mutations/`` are applied to a copy of the RTL, where the
named case must fail.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Ref
     - Failing case
     - Fix
     - Test
   * - G1
     - At closing vctrl and C1 sat at the middle preset, so a dead pump or PFD
       left the ring at the band's middle frequency. Where that lay within about
       1.2% of 8·f_ref, lock was asserted and stayed high (model at tt, 560.5 to
       380.9 MHz, lock at 2.31 to 3.39 µs).
     - The loop closes from the preset on the far side of the target from the
       chosen band's middle count, D/10 counts a window away, after its gain
       window there. The filter parks C1 at the selected preset, so C1 is at
       that preset when the loop closes. D below 28 raises search_fail.
     - pytest test_dead_loop_at_a_band_middle_never_locks (bands 3, 4, 5 and 7
       of the ideal ring), and the logic bench's dead-loop cases of section 9
       of the logic document
   * - G2
     - ref_lost released itself three fb16 edges after the reference returned,
       with lock_q still 1, and an outage in GAIN_HIGH corrupted D (trim 2
       instead of 36 at 1 µs, SEARCH_FAILED at 2 µs).
     - A stretched logic cycle or ref_lost is an outage, and every outage
       recalibrates. ref_lost is released only by the logic's acknowledge, and
       the heartbeat toggles every 4 cycles so that the watchdog cannot alias.
       Lock rises 3 cycles after its test passes, behind the synchronisers.
     - pytest test_outage_recalibrates_before_lock (5 ns, 1 µs and 2 µs, in
       GAIN_HIGH and while locked: no lock before the next closing, the same
       band and trim as a clean run, the handshake kept); mutation
       ref_lost_unseen must fail test_testbench_sees_ref_lost_released_unseen
   * - G3
     - band_override took effect at once, so a write in the gain windows gave
       search_fail or trim 63 where the band's rule gives 39, with lock.
     - Band and trim overrides are taken in when a calibration starts, never
       at once. CONTROL.recal (bit 2) starts one and leaves SEARCH_FAILED and
       RING_FAILED. It travels in the handshaken word, behind any earlier
       OVERRIDE write.
     - pytest test_override_waits_for_the_recalibration_bit (override written in
       GAIN_HIGH, then RECAL after lock); mutation override_at_once must fail it
   * - G4
     - The reach check uses the typical window fractions. At ss a target 1.0
       span above the fastest band passed, the ring pinned and the logic
       recalibrated into the same band for ever.
     - Three misses (acquisition time-outs or drift losses) in a row in one
       band raise search_fail. A ring pinned less than 1.5 counts a window
       short can still assert lock for a few windows before each miss; this
       stays open in ``signoff/pending`` (reach_pinned_lock).
     - pytest test_target_against_the_reach (just inside and outside at tt and
       ss) and test_pinned_ring_ends_in_search_fail
   * - G5
     - The benches could not fail on the rules they named: the drift test
       replaced by a constant passed every case, slow_ring failed the
       per-window test too, gain_low sat at the clip, range_700 accepted either
       outcome, and no case lost lock after locking.
     - The ring testbench and the logic bench were given cases that only the
       named rule can fail (section 9 of the logic document).
     - Mutation drift_test_removed must fail
       test_ring_that_slows_after_lock_loses_lock_and_recalibrates (1% slow
       after lock, 1.3 counts a window)

The smaller findings were mended as well. STATUS.busy covers a written word not
yet sent. The heartbeat toggles every 4 logic cycles instead of every cycle, so
the watchdog no longer aliases near 4·f_ref/n. SEARCH_FAILED and RING_FAILED are
left by a RECAL write. The DRIFT register is cleared at each closing.

7. Review of the behavioural model
==================================

The findings below concern the model and its fit decks as they stood at commit
f6c4486, set against the loop bench's transistor runs. Each is listed with the
change made and the run or test that checks it. M3 and M4 were mended last, with
the lock-point rows of the model bench. M5 was mended with P1 of section 8. The model has since been rewritten as plain decks under ``model/``
(section 4.5 of the README), with the same equations and fits; the fit of the
rewritten decks at tt gave the same parameters within 0.05% and the same cold
starts (lock 2.062 and 4.116 µs, fc/fref2 0.0365, margins 67.8° and 67.5°) as
the former decks written from Python strings (runs by hand at tt against the
model bench at commit ab37933).

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Ref
     - Finding
     - Change
     - Run or test
   * - M1
     - The pump charge was fitted with ideal 15 ps PFD edges through 200 Ohm, at
       code 32 with tracking off, into 2 kOhm and 100 fF, and a running minimum
       clipped the measured slopes (0.79 to 0.44 at ss).
     - A slice of the loop: the doubler from the 500 Ohm reference, the PFD
       with fb from tildar_div4 (loaded by the second divider), the pump at
       trim 30 with tracking on, tildar_lpf in loop mode, vctrl and C1 at the
       middle preset. One run places each reference edge for errors of -45 to
       +45 ps in 5 ps steps (now -30 to +30 ps, each side's last slope held
       beyond), two cycles each after 4 at zero error from an
       operating point; the curve is kept as measured, and
       the slice's zero-error charge sets the pulse shares before the reset
       width.
     - pytest cases of ``read_charge_slice``, ``read_align``,
       ``charge_shape`` (a dip kept, zero interpolated, one-sided errors
       fail) and ``zero_error_shapes``; row model_offset_agreement (the
       model's settled offset within 5 ps of the loop bench's)
   * - M2
     - Bandwidth and phase margin took the slope of the first 10 ps, while the
       locked loop swings ±8 ps at 625 MHz and ±16 ps at 312.5 MHz.
     - The open loop first took the chord of the measured charge over the
       swing that the reference duty gives, (1/2 - duty) of an input period,
       half each way. The chord hid a dip of the local slope inside the
       swing (P2), so it now takes the mean of the local 5 ps slopes at the
       settled offset plus and minus the swing.
     - pytest test_locked_swing_from_the_duty and the cases of
       ``small_signal_gain``
   * - M3
     - The ring period is fitted from bands 0 and 15 only.
     - The fit runs each lock band again: the band that the search takes for
       each target at the middle preset, there and at the target's vctrl, and
       its neighbours at the middle preset. Each measured band gets a period
       scale and a slope of it in vctrl, with straight lines between measured
       bands, in the oscillator and in ``model.period``.
     - Row model_ring_at_lock (the model's ring at each cold start's end point
       within 0.5% of a transistor ring run there); pytest cases of
       ``band_table``, ``ring_segments`` and ``steps_text``
   * - M4
     - The tracked pump current is a quadratic through 12 swept points.
     - The tracked current is the 12 swept points joined by straight lines.
       A first try (``doc/failures.rst``, section 3) stopped the faulted model
       bench at ss with no lock; a cold start that does not lock now prints
       its figures, and the fault is judged on bandwidth_high.
     - Row model_pump_at_lock (the model's tracked up and down currents at
       each end point within 1% of the transistor pump there); pytest
       test_tracked_pump_is_the_swept_points_joined
   * - M5
     - The tuning path has no pole in the model.
     - The fit measures the pole and a delay at its own corner with a vctrl
       step on the transistor ring, and the open and transient loops carry
       them (P1).
     - Rows phase_margin_low and phase_margin_high with the pole in;
       tuning_pole at 981 MHz or more
   * - M6
     - The transistor step was timed from 0.4 ns before its first stepped ref2
       edge, the model's from 0.255 of an input period plus the doubler delay.
     - Both responses are timed from their first stepped ref2 edge.
     - pytest test_step_lands_positive_and_decays (the trace starts at 0 and
       steps by a ref2 period)

8. Review of the loop's margins at both ends of the range
=========================================================

The design at commit 9d06d94 was read against a clean-clone CI run (1954 s,
195 CPU minutes, only the five flow rows open), the model's own open-loop deck
with a tuning pole added by hand, the slice of the loop with its switch nodes
saved, and the offset bench with its reference or its seeds changed. Three
rows that the CI run met rested on effects that the benches did not reach.
Each finding is listed with the change made and the run or test that now
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Ref
     - Finding
     - Change
     - Run or test
   * - P1
     - The model's open loop had no pole between vctrl and the ring, while
       the tuning bench measured 345.5 MHz at ss. With the pole added, the
       margin at ss and 5.0 GHz read 53.0° against 55°, and the row
       tuning_pole (300 MHz) passed a pole that gave 52°.
     - The head's Chead goes from 0.3 pF to 80 fF and Cbp from 50 fF to
       10 fF (998 MHz at ss). The model's fit measures the tuning path at
       its own corner with a 5 mV vctrl step on the transistor ring
       (``model/fit_tuning.sp``) and fits a pole and a delay, which both
       the open loop and the transient loop carry. tuning_pole is raised
       to 981 MHz, the pole that leaves 58° at ss and 5.0 GHz.
     - Rows phase_margin_low, phase_margin_high and tuning_pole at every
       corner; pytest cases of ``fit_tuning_pole`` and ``tuning_change``
   * - P2
     - The slice's local charge slope dipped to 0.22 to 0.38 of the DC
       current on the up side near half the reset pulse past zero. The
       48-fin output switch coupled about 8 ps worth of pump charge onto
       vctrl at each edge, and the PFD reset came earlier after fb the
       longer up had been high. The open loop took the chord across the
       swing, which hid the dip.
     - The PFD's pass path is cut by the slave reset and the reset NAND is
       two stacks in opposite order. The pump's output and dummy switches
       go from 48 to 24 fins, with half-size devices on vctrl and on the
       dummy driven by the opposite phase. The open loop takes the mean of
       the local slopes at the settled offset plus and minus the swing.
     - Project row pump_charge_slope (model bench, 0.7 or more at every
       corner); bandwidth rows on the small-signal gain; pytest cases of
       ``small_signal_gain`` and ``charge_slope``
   * - P3
     - Static phase error was measured at 5.0 GHz and on seeds 1 to 30 only.
       At 2.5 GHz at ff the worst was 26.15 ps, and seeds 101 to 130 at
       625 MHz at ff gave 50.95 ps where a seed's offset fell in the flat
       part of the charge curve.
     - The offset bench runs its 30 seeds at 625 MHz and at 312.5 MHz, at
       the band and trim that the search picks, and prints each seed's
       dummy offset, current mismatch and pump gain beside its error. The
       flat part of the charge curve is removed (P2).
     - Rows static_phase_error and static_phase_error_low at every corner;
       seeds 31 to 90 at ff, recorded outside CI (README, section 4.7)
   * - P4
     - Seed 105 of seeds 101 to 130 stopped the offset bench at ff on
       'timestep too small' at vdd_ana, and the loop bench at 400 MHz at
       ff stopped the same way. Every supply was an ideal source at 0 Ohm.
     - Supplies of the transistor decks through a package and grid
       resistance into on-chip decoupling, and controls through a logic
       driver's resistance. A run whose operating point fails is tried
       alone, then with a shunt.
     - Offset bench with seeds 101 to 130 at ff and loop bench at 400 MHz
       at ff, run to the end outside CI (README, sections 4.1 and 4.7)

9. Review of the benches' independence
======================================

The benches at commit 9d06d94 shared one model fit a corner through a store in
``build/``, and four of them wrote their decks as Python strings. The finding is
listed with the change made and the run or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Ref
     - Finding
     - Change
     - Run or test
   * - P5
     - The first bench of a corner fitted the model under a lock in
       ``build/fit``, and the loop, noise and logic benches read its
       parameters.
     - The store is gone. The model, loop, noise and logic benches each fit
       the model in their own folder from their own header and netlist, the
       loop bench measuring the ring again at its own band only and the logic
       bench at no lock band. The loop, offset and noise benches keep their
       decks as plain files under ``benches/``, and the model's under
       ``model/``, each run with a generated ``params.inc`` that names its
       writer. The fit became cheaper: the slice at 13 errors and a 2 ps
       step, the ring stepped through its presets in one run a band, and
       the doubler, PFD and second divider read from the slice in place of
       a run of their own.
     - pytest test_fit_runs_in_the_bench_folder_alone and the deck tests of
       the offset and noise benches. The clean-clone CI run at commit
       c57602c, with each bench's own fit, ended SIGNOFF PASS (72 of 72
       spec items, 4 of 4 faults) in 2855 s and 277.8 CPU minutes, over
       the 40 and 200 minutes (ci_cpu_time in ``signoff/pending``;
       ``doc/failures.rst``, section 9)

10. Review of the held trim
===========================

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Ref
     - Finding
     - Change
     - Run or test
   * - P6
     - Calibrated at one temperature end and run at the other, the held trim
       puts bandwidth or margin outside their rows.
     - Documented, with CONTROL.recal after such a change (datasheet,
       section 5.1).
     - None; every bench calibrates and judges at one corner.
