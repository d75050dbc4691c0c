==================================
Tildar control logic (tildar_ctrl)
==================================

The control logic calibrates the ring with the loop open, closes the loop and
judges lock. It runs at half the reference from its own divide-by-2 flip-flop,
counts the ring through the second divider, and holds a register block on its own
clock. The code widths, window lengths and the trim rule are held once in the
package ``rtl/tildar_pkg.sv``, which the transistor loop bench reads too. The RTL
is ``rtl/tildar_ctrl.sv`` with its submodules ``rtl/tildar_ctrl_*.sv``.

1. Clocking
===========

The logic has three clock domains. The logic clock is ref_in divided by 2, which
equals fb16 once the loop is locked. The fb16 domain holds the feedback counters
and the reference watchdog. The register port runs on pclk.

The divide-by-2 register (clk_divided) drives the logic clock through a buffer
cell, u_clock_buffer, which the flow's build selects with the define
TILDAR_ASAP7, and simulation replaces with an assign. The constraints place the
generated clock on that buffer's output, because the clock tree builder stops on
a generated clock at a register's own output. The constraints of the routed
logic are in ``flow/constraint.sdc``.

The reset rst_n is asserted asynchronously in every domain, and its release is
synchronised by two flip-flops in each. The pclk flip-flops are reset by rst_n
itself and move only after the synchronised release, so a register port whose
clock never runs still holds its reset values. The fb16 domain leaves reset on
the ring's first two fb16 rises, before the band search starts.

The ports of tildar_ctrl are listed below. All levels are at vdd.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Description
   * - ref_in
     - input
     - Reference, 312.5 to 625 MHz
   * - rst_n
     - input
     - Asynchronous reset, active low
   * - fb16
     - input
     - Clock of the fb16-domain counters
   * - stage[1:0]
     - input
     - Stage code of the second divider, stage[1] = fb16, stage[0] = fbq1
   * - pclk, psel, penable, pwrite, paddr[3:0], pwdata[15:0], prdata[15:0]
     - register port
     - APB-style access to the registers of section 7
   * - band[3:0], trim[5:0]
     - output
     - Ring band (0 fastest) and pump trim code
   * - track_en, cp_en, cal_en, preset_sel[1:0], vco_en, bias_en
     - output
     - Block controls (preset_sel 0 middle, 1 low, 2 high)
   * - lock, search_fail, ring_fail
     - output
     - Status flags

In the IP the net fb16 feeds both the fb16 port and stage[1]. Every output is
taken from a flip-flop of the logic domain, except lock, which is the logic's
lock flag gated by the watchdog of section 6.

2. Feedback counting
====================

The second divider toggles fb16 first, so its stage code (fb16, fbq1) steps
through 00, 10, 11 and 01 on successive fb edges. A 10-bit Gray counter advances
on each rising edge of fb16 (code 00 to 10), and a second register copies it on
each falling edge (code 11 to 01). Because the falling-edge register is a copy,
the two agree whatever state the divider powers up in. Each counter bit changes
after its own clock and flip-flop delay, so a read of the joined count between the
code change and the counter's advance would be 4 counts low, and the joined count
is therefore not a Gray code.

The stage code and both counters are sampled on the same logic clock edge through
two-flop synchronisers. With fbq1 high (codes 11 and 01) the rising-edge counter
is taken, and with fbq1 low (codes 00 and 10) the falling-edge copy. Each is then
half an fb16 period away from its own edge. The count in fb units is four times
the chosen counter plus the position of the code, counted from 11. It is 12 bits
wide and wraps at 4096, above any window that the range can give.

The rule holds while the delay from a stage-code change to the counter's edge is
shorter than one fb period of the fastest band that a window counts. The model
places that delay between its divider and the counters' clock, so that a
zero-delay RTL cannot hide the fault.

3. Lock and loss of lock
========================

A count error of 8 in one 32-cycle window is 6.25% of frequency, which a loop
stuck at the end of its tuning window can stay under. The logic therefore counts
fb over windows of 32 logic cycles after the loop closes, and lets the difference
between each window's count and 128 run on across windows. The lock test passes
when the running difference has stayed within 2 counts of its value at the start
of two successive windows, and lock is asserted 3 logic cycles later, once the
count's synchronisers hold nothing older than the windows that passed. Lock is
cleared once the running difference has drifted by 8 counts or more since lock
was asserted, so a lasting frequency error of any size clears it. A window end
outside the 2 counts starts the two windows again. A loop that runs m counts a
window off its target never passes the test for m of 1.5 or more.

The loop closes from a preset that keeps a dead loop off the target: the one on
the far side of the target from the chosen band's count at the middle preset,
LOW when that count is under 128 and HIGH otherwise. The gain window at that
preset is counted last, and the filter parks C1 at the selected preset while
cal_en is high, so vctrl and C1 both sit there when cal_en falls. That preset
lies half the preset span or more from the target, D/10 counts a lock window,
where D is the gain difference of section 5. A dead pump or PFD leaves vctrl and
C1 where the loop closed, so the ring runs at least D/10 counts a window off the
target and lock is never asserted. D below 28 raises search_fail, so that D/10
stays above the lock tolerance. A live loop pulls in from the far preset, by half
a span plus the band's offset from the target at the middle preset, up to about
1.2 spans (ff, 2.5 GHz).

If lock is not asserted within 16 windows of closing, or is lost, the logic
recalibrates from the band search with the loop open. With the hold bit of the
CONTROL register set, the loop stays closed and lock is judged again instead.
Such an acquisition time-out or drift loss is a miss. Three misses in a row in
the same band raise search_fail and leave the loop open in SEARCH_FAILED, so a
target that the reach check of section 5 passes but the ring cannot reach at a
corner ends there instead of recalibrating for ever. The count restarts at a miss
in another band, and clears after 32 windows of lock, on a RECAL write and at
reset. A ring pinned at the end of its window just short of the target runs
fewer than 1.5 counts a window off, so lock can be asserted for a few windows
after each of those closings before the drift clears it. This only happens for a
target beyond the window at that corner that the reach check passes, outside the
specification's range (section 5).

4. Sequencer
============

The states of the sequencer are listed below with their windows in logic cycles.
The state code is readable in the STATUS register.

.. list-table::
   :header-rows: 1
   :widths: 6 16 20 58

   * - Code
     - State
     - Window
     - Action
   * - 0
     - BIAS_START
     - 16
     - bias_en and cal_en rise, preset_sel at middle
   * - 1
     - RING_START
     - up to 16
     - vco_en rises, and the state ends at the first change of either fb16
       counter seen through the synchronisers
   * - 2
     - RING_RETRY
     - 16
     - vco_en low after a start with no fb16 edge. After the third try ring_fail
       rises and the state is RING_FAILED
   * - 3
     - SEARCH
     - 4 × (8 + 32)
     - Binary search over the 4 band bits at the middle preset
   * - 4
     - BASE
     - 8 + 32
     - Counts band 0, only when the search kept no bit
   * - 5
     - NEIGHBOUR
     - 8 + 32
     - Counts the band on the other side of the target
   * - 6
     - GAIN_LOW
     - 8 + 160
     - Counts the chosen band at the low preset, last when the loop will close
       from it
   * - 7
     - GAIN_HIGH
     - 8 + 160
     - Counts the chosen band at the high preset, last when the loop will close
       from it
   * - 8
     - TRIM
     - 19, at least 8
     - preset_sel stays at the closing preset of section 3, trim division and
       reach check, then cal_en falls and cp_en rises on the same edge
   * - 9
     - ACQUIRE
     - 32 a window
     - Loop closed, lock judged
   * - 10
     - LOCKED
     - 32 a window
     - lock asserted, drift judged
   * - 11
     - SEARCH_FAILED
     - none
     - search_fail asserted, loop open at the middle preset, until reset or a
       RECAL write, which clears search_fail and recalibrates
   * - 12
     - RING_FAILED
     - none
     - ring_fail asserted, vco_en low, until reset or a RECAL write, which
       clears ring_fail and starts the ring again with three fresh tries
   * - 13
     - MIDDLE
     - 8 + 32
     - Counts a band override at the middle preset, which sets the closing
       preset, before its gain windows

Every settle time is 8 logic cycles (25.6 to 51.2 ns over the range), against the
10 ns within which the filter bench requires vctrl to settle after a preset
step. The first settle of a recalibration from a closed loop or after an outage
is 32 cycles, because vctrl may then start from a rail.

5. Band search, trim and search_fail
====================================

Band 0 is the fastest. Starting from band 0, each step sets the next band bit,
counts 32 cycles, and keeps the bit when the count reaches the target of 128.
The search ends on a band that counts the target or more, so the next slower band
is counted too, and the band whose count is nearer 128 is kept. A tie keeps the
searched band. When the search keeps no bit, band 0 is counted first, and the
neighbour is band 1 only if band 0 reaches the target.

The gain windows count the chosen band for 160 cycles at the low and high
presets, the one at the closing preset last. Their difference D is proportional to (Kvco/fout)·ΔV, and gives 40.7
counts at the lowest gain of the plan (0.6 /V) with the least preset step of the
corners (106 mV at ff). The trim code is round(C/D), clipped to 1..63, where C is
the CONSTANT register (reset value 3294, worked in the package). A serial divider
forms (C + D/2)/D, one quotient bit a cycle, and gives the package's trim_code
for every D from 0 to 2047. The trim is held while lock holds, so the bandwidth
and phase-margin rows hold only at the temperature and supply of the last
calibration: a part calibrated at one end of the temperature range and run at
the other misses them (the datasheet, section 5.1) until a write of
CONTROL.recal calibrates it again.

search_fail is raised when the target lies beyond the reach of the chosen band.
The reach is judged by extrapolating the gain windows from their middle,
(c_low + c_high)/2, by 9/8 of the preset span upward and 7/8 downward. These are
the distances from the middle preset to the tuning window's ends at the typical
corner (1.15 and 0.89 spans). At ss they are 0.79 and 0.62 spans and at ff 1.52
and 1.16. Targets of the specification's range lie within 0.51 span above and
0.72 span below their band's middle at every corner (model fits of the CI run at
commit aecfa52, bands chosen by the nearer middle), inside the window at each.
Near the ends of the reach a target outside that range can be passed on at ss
and fail to lock, which the miss rule of section 3 ends with search_fail, or be
flagged at ff although it could lock. A gain difference below 28 also raises
search_fail. A reference just outside 312.5 to 625 MHz that the ring can still
reach locks without a flag.

6. Reference outages
====================

The logic clock stops with the reference, and two detectors see an outage.

In the logic domain, each cycle's advance of the fb count is compared with the
previous cycle's. An advance that exceeds the previous one by a quarter of it
plus 2, the previous being 2 or more, shows a cycle stretched by a missing
reference. At lock the advance is 4 and a missing reference period adds 2, so a
stretch of 2 periods or more is seen; in the search and gain windows, with
advances up to 15, it takes 2 to 3 periods. The test rests for 4 cycles after any change of band, preset or cal_en,
because the ring's frequency then moves by design.

In the fb16 domain a heartbeat from the logic domain, toggled every 4 logic
cycles, is synchronised and watched. After 24 fb16 cycles without a change the
watchdog sets ref_lost. At most 15 fb16 cycles pass between changes (fb16 at
562 MHz, reference at 312.5 MHz), and a ring faster than the reference samples
the heartbeat without aliasing. ref_lost stays set until the logic acknowledges
it through a four-phase handshake, so an outage cannot end before the sequencer
has seen it, and a second outage is flagged as soon as the acknowledge of the
first has fallen. The lock output is the logic's lock flag gated by ref_lost, so
lock falls within the watchdog time while the logic clock is stopped.

An outage seen in any state from SEARCH to LOCKED clears the lock flag and
starts a recalibration, with the hold bit set too, because vctrl may have run to
a rail while the pump saw no reference. Outages shorter than 24 fb16 cycles span
far fewer than the 4096 fb edges at which the count wraps, and are seen by the
stretch test; longer ones are seen through ref_lost, whatever the count shows
after a wrap.

7. Registers
============

The registers are 16 bits wide at word addresses of paddr. A write takes effect
at the rising edge of pclk with psel, penable and pwrite high. prdata is driven
while psel is high and pwrite low, and is 0 otherwise. Addresses 7 to 15 read 0.
The registers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 14 14 8 10 10 36

   * - Address
     - Register
     - Field
     - Bits
     - Reset
     - Access
     - Description
   * - 0
     - CONTROL
     - track
     - 0
     - 1
     - RW
     - Tracking branch of the pump on (track_en)
   * - 0
     - CONTROL
     - hold
     - 1
     - 0
     - RW
     - After loss of lock, judge lock again with the loop closed instead of
       recalibrating
   * - 0
     - CONTROL
     - recal
     - 2
     - 0
     - W1
     - Writing 1 starts a recalibration, which takes in OVERRIDE; reads 0
   * - 1
     - OVERRIDE
     - band
     - 3:0
     - 0
     - RW
     - Band taken in by the next calibration while band_enable is set
   * - 1
     - OVERRIDE
     - trim
     - 9:4
     - 0
     - RW
     - Trim code taken in by the next calibration while trim_enable is set
   * - 1
     - OVERRIDE
     - band_enable
     - 14
     - 0
     - RW
     - Band from the register, and the calibration skips the search
   * - 1
     - OVERRIDE
     - trim_enable
     - 15
     - 0
     - RW
     - Trim from the register
   * - 2
     - CONSTANT
     - constant
     - 15:0
     - 3294
     - RW
     - Trim constant C of section 5
   * - 3
     - STATUS
     - lock
     - 0
     - 0
     - RO
     - Lock output
   * - 3
     - STATUS
     - search_fail
     - 1
     - 0
     - RO
     - Target beyond the ring's reach
   * - 3
     - STATUS
     - ring_fail
     - 2
     - 0
     - RO
     - No fb16 edge after three tries
   * - 3
     - STATUS
     - ref_lost
     - 3
     - 0
     - RO
     - Watchdog has seen no logic heartbeat
   * - 3
     - STATUS
     - busy
     - 4
     - 0
     - RO
     - A write of CONTROL.recal, OVERRIDE or CONSTANT is on its way to the
       logic clock
   * - 3
     - STATUS
     - state
     - 11:8
     - 0
     - RO
     - Sequencer state of section 4
   * - 4
     - RESULT
     - band, trim
     - 3:0, 9:4
     - 0
     - RO
     - Band and trim at the outputs
   * - 5
     - GAIN
     - difference
     - 15:0
     - 0
     - RO
     - Gain count difference D, signed
   * - 6
     - DRIFT
     - difference
     - 15:0
     - 0
     - RO
     - Running count difference of section 3, signed, wrapping, cleared at
       each closing

The track and hold bits are quasi-static and cross into the logic clock through
two-flop synchronisers. OVERRIDE, CONSTANT and a toggle for each RECAL write are
sent together as one word through a request and acknowledge handshake, so a
RECAL never overtakes an OVERRIDE written before it. A write while a transfer is
under way is sent when it is acknowledged. An override is never applied at once.
Band and trim override are both taken in when a calibration starts, the band for
its gain windows and the trim for its closing, so one calibration never mixes
two writes. A RECAL written during the start-up states is absorbed by the
start-up's own calibration. The four flags cross into pclk through
synchronisers, and the other status fields through a second handshake that
refreshes a snapshot every few cycles of the slower clock.

8. Lock-time budget
===================

The lock time as built is shown below in logic cycles, with the time at a
312.5 MHz reference (6.4 ns a cycle). At 625 MHz every time halves.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Step
     - Logic cycles
     - Time
   * - Reset release through its synchroniser
     - 2
     - 0.01 µs
   * - Bias start
     - 16
     - 0.10 µs
   * - Ring start, first fb16 edge seen
     - 4
     - 0.03 µs
   * - Band search, 4 × (8 + 32)
     - 160
     - 1.02 µs
   * - Neighbour check, 8 + 32
     - 40
     - 0.26 µs
   * - Gain, 2 × (8 + 160)
     - 336
     - 2.15 µs
   * - Trim division and closing
     - 20
     - 0.13 µs
   * - Lock, 2 windows of 32, and the 3-cycle delay of the lock rise
     - 67
     - 0.43 µs
   * - Total
     - 645
     - 4.13 µs

When the search keeps no bit, band 0 is counted first and the total is 685
cycles (4.38 µs). The pull-in from the far preset comes on top, when it lasts
longer than the first lock windows. The model gives a lock time (reset release to
lock held with every PFD phase error within ±25 ps) of 4.12 µs at 312.5 MHz and
2.06 µs at 625 MHz at the typical corner, and at most 4.12 µs at ss (model bench,
CI run at commit 6c77647), against the specification's 5 µs.

9. Verification
===============

The logic bench (``tildar/logicbench.py``, bench logic) builds the logic into
ngspice's d_cosim with Verilator, makes its own model fit at the typical corner
and runs the cases below through it, four at a time. It prints ``case_NAME`` as 1 or 0,
``failures`` and ``reset_unknowns``. The expected band and trim come from the
model's fitted ring, through the search rule and the trim rule applied to the
window counts, with one count of slack on each count. Run lengths are counted in
reference cycles. A run that ends in lock stops two lock windows (128 reference
cycles) and 16 cycles of spare after the latest first lock of the live runs, and
a dead loop four lock windows and the same spare after their latest closing, so
that the outcome is settled (lock at 1293 to 1305 cycles and closing at 1159 to
1171 cycles, model at tt, signoff sim at commit ab37933). The judge fails a run
whose lock has been held for less than two windows at its end, or whose dead loop
has been closed for less than four. The rules are tested by the cases below, and
each case fails when the rule in its row is broken.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Rule
     - Case
     - Pass condition
   * - Search, neighbour, trim, lock time
     - lock_625, lock_312
     - lock held, lock time under 5 µs, band and trim as the rules give
   * - search_fail beyond reach
     - range_150
     - search_fail, lock never asserted
   * - Reach test at a reference just outside the range
     - range_700
     - the outcome that the reach test gives for the fitted ring's gain counts
       (lock when 5.6 GHz lies within the chosen band's reach and window,
       search_fail otherwise); a reference within the count slack of a reach
       edge fails the case
   * - Closing from the far preset, dead loop never locks
     - dead_pump_band3, dead_pump_band4, dead_pump_band5, dead_pump_band7,
       dead_pfd
     - at the band's middle-preset frequency over 8, with the pump dead and
       both PFD flops held in reset: the loop closes from the low or high
       preset and lock is never asserted for four lock windows after the
       closing (a live loop locks 2.1 windows after it)
   * - Dead loop off a band's middle frequency
     - dead_pump
     - at 625 MHz the loop closes and lock is never asserted
   * - Lock on the running difference
     - slow_ring
     - the ring held 1% under the target from the first lock until the loop
       opens (1.28 counts a window, inside the 2-count window test): lock
       falls, cal_en rises, the loop closes again and locks
   * - Reference watchdog
     - reference_loss
     - lock held until the reference stops, cleared within WATCHDOG_CYCLES + 4
       fb16 cycles of the band's slowest frequency
   * - Every outage recalibrates
     - outage_gain, outage_locked
     - reference stopped for 1 µs half way through GAIN_HIGH, and for 2 µs
       four lock windows after the latest live lock, the first placed by the
       events of the lock_625 run:
       a fresh search after the outage, lock never asserted from the outage
       until the next closing, band and trim as the rules give, lock at the end
   * - Gain count and trim
     - gain_low, gain_middle, gain_high
     - trim within one code of the rule for a gain of 0.6, 0.8 and 1.5 /V, and
       the trimmed bandwidth within 1/40 to 1/20 of ref2 (loopcalc); at 0.8 /V
       the rule must lie inside the clip and the loop must lock without
       search_fail
   * - Two Gray counters
     - stage_half, stage_late
     - with 0.5 and 0.9 fb periods of stage delay, lock and the right band
   * - Ring start retries
     - ring_dead
     - exactly three rises of vco_en, ring_fail after the last, no lock
   * - Reset to known outputs
     - Icarus reset test
     - no X or Z on any output in reset, after release and on every read

The model's dead pump and dead PFD give the same vctrl (within 1 nV in the band 4
runs of a signoff sim run at commit ab37933), and the logic sees nothing else of
the loop. Every dead loop therefore has its pump dead and its PFD held, which
skips the pump pulses and saves about 30% of the time points.

The twenty cases share fourteen model runs. A case that shares a run is judged on
the run up to the end of its own events, and the stimuli of one run do not change
what the other case's rule sees. A gain case is judged on the trim, which is set
before the loop closes, and a stage delay leaves every count within its slack.
The shared runs are listed below, and every other case has a run of its own.

.. list-table::
   :header-rows: 1
   :widths: 16 28 56

   * - Run
     - Cases
     - Stimulus and the part of the run judged
   * - lock_625
     - lock_625, reference_loss, outage_locked
     - 625 MHz and a 2 µs outage from 1561 reference cycles. lock_625 is judged
       up to the outage, reference_loss up to the reference's return, and
       outage_locked on the whole run.
   * - outage_gain
     - outage_gain, slow_ring
     - a 1 µs outage in GAIN_HIGH, placed by the lock_625 run, and the ring held
       1% slow from the first lock. outage_gain is judged up to two lock windows
       after the lock that follows the outage, and slow_ring on the whole run.
   * - dead_pump
     - dead_pump, gain_low
     - dead loop at 625 MHz, ring gain 0.6 /V
   * - stage_late
     - stage_late, gain_high
     - 0.9 fb periods of stage delay, ring gain 1.5 /V
   * - dead_pfd
     - dead_pfd, dead_pump_band4
     - dead loop at band 4's middle-preset reference

The Icarus testbench ``benches/logic_reset.sv`` holds reset with the clocks
running and the other inputs low, releases it, and counts X or Z bits of every
output in reset, 4 and 20 reference cycles after release, and while each of the
16 addresses is read. pytest also runs the logic around an ideal loop in Icarus
(``tests/cases/logic/loop_tb.sv``), where the fb count is checked on every logic
cycle against the true number of fb edges, with stage delays up to 0.95 fb
periods. A read of the falling-edge counter alone fails that check.

The cost of a model run follows its simulated time, at about 196,000 time points
a microsecond and 0.09 ms of CPU a time point (the runs of the results below). In
a signoff sim run at commit ab37933, with a run for each case, the bench took
15.1 million time points and 1449 s of CPU in its runs. The fourteen runs below
take 9.92 million time points and 920 s.

The model bench (bench model) runs one more dead-pump loop at ss, at band 4's
middle-preset frequency over 8 from that corner's own fit, and prints
``dead_loop_lock_rises``, which the project row dead_loop_lock holds at 0.

The results of the logic bench are listed below (logic bench, model at tt,
``signoff sim`` at commit 8d76633, two runs at a time on a shared machine), with
the run that each case is judged on and that run's CPU time. The fit was read
from its store, and the bench took 930 s in all.

.. list-table::
   :header-rows: 1
   :widths: 20 8 50 22

   * - Case
     - Pass
     - Result
     - Run and CPU
   * - lock_625
     - 1
     - band 2, trim 30, lock at 2.06 µs
     - lock_625, 128 s
   * - lock_312
     - 1
     - band 10, trim 30, lock at 4.12 µs
     - lock_312, 64 s
   * - range_150
     - 1
     - search_fail, no lock
     - range_150, 115 s
   * - range_700
     - 1
     - lock expected (margin 65 counts), lock in band 1 at 1.84 µs
     - range_700, 52 s
   * - slow_ring
     - 1
     - lock held 0.71 µs, cleared, two closings after the outage, lock again
       7.41 µs into the run
     - outage_gain, 170 s
   * - dead_pump
     - 1
     - closed from the high preset, no lock in 4.3 lock windows
     - dead_pump, 38 s
   * - dead_pump_band3
     - 1
     - 560.5 MHz, closed from the high preset, no lock in 4.3 lock windows
     - dead_pump_band3, 48 s
   * - dead_pump_band4
     - 1
     - 501.4 MHz, closed from the high preset, no lock in 4.3 lock windows
     - dead_pfd, 42 s
   * - dead_pump_band5
     - 1
     - 453.5 MHz, closed from the high preset, no lock in 4.4 lock windows
     - dead_pump_band5, 45 s
   * - dead_pump_band7
     - 1
     - 380.8 MHz, closed from the high preset, no lock in 4.4 lock windows
     - dead_pump_band7, 50 s
   * - dead_pfd
     - 1
     - 501.4 MHz, closed from the high preset, no lock in 4.3 lock windows
     - dead_pfd, 42 s
   * - reference_loss
     - 1
     - lock cleared 100 ns after the reference stopped, bound 110 ns
     - lock_625, 128 s
   * - outage_gain
     - 1
     - outage from 1.55 µs, fresh search, band 2, trim 30, lock 2.08 µs after
       the reference returned
     - outage_gain, 170 s
   * - outage_locked
     - 1
     - outage from 2.50 µs, lock cleared after 100 ns, fresh search, band 2,
       trim 30, lock 2.08 µs after the reference returned
     - lock_625, 128 s
   * - gain_low
     - 1
     - D 47.9, trim 63 (clipped), fc/fref2 = 1/29.0
     - dead_pump, 38 s
   * - gain_middle
     - 1
     - D 63.9, rule 51, trim 52, fc/fref2 = 1/27.1, lock
     - gain_middle, 50 s
   * - gain_high
     - 1
     - D 119.8, trim 27, fc/fref2 = 1/27.5, lock
     - stage_late, 56 s
   * - stage_half
     - 1
     - band 2, trim 31, lock at 2.07 µs
     - stage_half, 52 s
   * - stage_late
     - 1
     - band 2, trim 27 at 1.5 /V, lock at 2.07 µs
     - stage_late, 56 s
   * - ring_dead
     - 1
     - ring_fail after 3 tries
     - ring_dead, 10 s

At 0.6 /V the rule asks for code 69, and the trim clips at 63, so gain_low holds
any difference up to 53. The 0.8 /V case keeps the rule inside the clip. The
measured ring gains (1.12 to 1.30 /V at the corners) keep the code below 63.

Every dead loop closes from the high preset, where the filter has parked C1
during the last gain window, and runs half a preset span or more off the target.
Before the filter parked C1 at the selected preset, these five cases failed: C1
stayed at the middle preset, vctrl fell back there within 75 ns of closing, and
lock rose two windows later (``doc/failures.rst``, section 8).

10. Clocks for the constraints
=============================

The routed logic must be timed with the clocks below. The periods are those of
the fastest case that the IP meets: ref_in at 625 MHz, and fb16 from the fastest
band at its high preset at ff (band 0, about 9.4 GHz, model fit of the CI run at
commit aecfa52).

.. list-table::
   :header-rows: 1
   :widths: 16 20 64

   * - Clock
     - Period
     - Declaration
   * - ref_in
     - 1.6 ns
     - Primary clock at the ref_in port. Only the divide-by-2 flip-flop uses it.
   * - clk
     - 3.2 ns
     - Generated clock, divided by 2 from ref_in at the Q pin of that
       flip-flop, which clocks the sequencer, the registers' logic side and
       every logic-domain synchroniser.
   * - fb16
     - 1.7 ns
     - Primary clock at the fb16 port. The rising-edge Gray counter and the
       falling-edge copy use both edges, so the path from the counter into the
       copy is a half-cycle path of 0.85 ns.
   * - pclk
     - 10 ns
     - Primary clock of the register port, asynchronous to the others.

clk, fb16 and pclk are asynchronous to each other and are declared as separate
clock groups. Every crossing between them passes through two-flop synchronisers
of ``tildar_ctrl_sync``: the Gray counts and the stage code into clk, the
heartbeat and the acknowledge into fb16, ref_lost into clk, the register
handshakes and the status flags both ways. The multi-bit crossings are the Gray
counters, which change one bit at a time, and the handshaken words, which are
held still until acknowledged, so they need no timing beyond the synchronisers'
own. The reset rst_n is asynchronous and its release is synchronised in each
domain.

The {rise, fall, stage} bus into clk needs a bound on skew as well. The logic
takes the counter that last moved at least one fb period earlier, chosen by the
stage code sampled on the same edge. The selection holds while the arrival of
any bit of the bus at its synchroniser differs from that of the stage code by
less than one fb period of the fastest band (425 ps at 9.4 GHz) less the second
divider's delay from a stage change to fb16 (about 35 ps in the model fits),
which leaves 390 ps. The constraints should state it as a maximum skew, or as a
maximum delay on those paths with the clock insertion of fb16 included.

The lock output is the logic's lock flag gated by ref_lost from the fb16 domain,
so it is taken from two domains through one AND gate. It is a status level read
through synchronisers in the user's domain, and is declared as an asynchronous
output (a false path from both clocks to the port, with a maximum delay of one
clk period so that the gate is placed near the port).

11. Build notes
===============

``tildar/cosim.py`` builds ``rtl/tildar_ctrl_cosim.sv`` with ``ngspice vlnggen``
in a folder that the caller names. The wrapper has one input vector din[28:0] and
one output vector dout[35:0]. d_cosim lists a vector from its most significant
bit, so index k of the instance's input list is din[28 - k] and index k of its
output list is dout[35 - k]. The installed Verilator shim tests output bits with
a 32-bit shift, so dout[35:32] (prdata[15:12]) reads as dout[3:0] (band) through
d_cosim. The model reads no prdata.

Verilator is two-state and runs an asynchronous reset only on a falling edge of
rst_n, which a din that starts low never gives. The wrapper therefore holds
rst_n high until the first rising edge of ref_in.

The RTL is lint clean under ``verilator --lint-only -Wall`` and synthesises under
yosys (``read_slang``, ``synth -top tildar_ctrl``) with no warning. One lint
waiver stands in the wrapper, for the initial value of its start flag.
