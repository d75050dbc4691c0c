==================================
Tildar control logic (tildar_ctrl)
==================================

The control logic is not built yet. This page holds the rules that its RTL and
its self-checking bench must keep, beyond those of the architecture's sections 3
and 6. Both rules stand in ``signoff/pending`` until the logic lands. The code
widths, the window lengths and the trim rule are held once in the package
``rtl/tildar_pkg.sv``, which the transistor loop bench reads too.

1. Clocking
===========

The logic runs at half the reference, which equals the band counter's clock fb16
once the loop is locked. It reads fb16 and the second divider's two stage outputs
through synchronisers.

2. Feedback counting
====================

The second divider's stage outputs step through 00, 01, 11 and 10, and the fb16
counter advances at the wrap from 10 to 00. The two changes do not happen
together, because the counter's bit follows its own clock and flip-flop delay, so
a read between them can be 4 counts low. The joined count is therefore not a Gray
code.

Two Gray counters are kept in the fb16 domain, one clocked on the rising edge of
fb16 and one on the falling edge. The sampled stage code tells which of the two is
half a period away from its own transition, and only that counter is taken. The
self-checking bench models the divider's stage-to-counter delay, so that a
zero-delay RTL cannot hide the fault.

3. Lock and loss of lock
========================

A count error of 8 in one 32-cycle window is 6.25% of frequency, which a loop
stuck at the end of its tuning window can stay under. The logic therefore lets
the difference between the fb count and four times the logic-cycle count run on
across windows. Lock is asserted only while that running difference stays within
2 counts over two windows, and is cleared when it has drifted by 8 counts since
lock was asserted. A dead pump or PFD leaves the ring free-running within about
5% of the target after the band search, so the running difference grows by
several counts a window and lock is never asserted.

The bench includes a ring held 4% slow at the end of its window, and a dead pump,
and in both lock must stay low.
