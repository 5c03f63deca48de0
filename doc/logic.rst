Control logic
=============

``spikel_ctrl`` is the synthesisable SystemVerilog that starts, calibrates and tracks the loop. It is
not built yet, and this page is its description. The logic runs in three clock domains: ``pclk`` for the
APB registers (up to 100 MHz), ``ref`` for every control function (50 MHz), and ``fb`` for one free-running
Gray counter. The ``fb`` count crosses into ``ref`` through two-stage synchronisers sampled on the falling
edge of ``ref``, so a locked ``fb`` edge never lies near the sample.

Registers
---------

======== ====== ==========================================================================================
Register Offset Fields
======== ====== ==========================================================================================
CTRL     0x00   ``enable``, ``start`` (self-clearing, runs calibration), ``track_en``, ``soft_reset``
CONFIG   0x04   ``n[4:0]``, even from 12 to 20. Any other value returns PSLVERR and is not stored.
                ``cp_code`` follows as n/2.
BAND     0x08   ``override``, ``band[2:0]``. Reads back the band in use.
STATUS   0x0C   ``locked``, ``lost`` (sticky, write 1 to clear), ``cal_done``, ``cal_fail``,
                ``band_limit``, ``state[2:0]``
COUNT    0x10   last frequency count
======== ====== ==========================================================================================

Sequencer
---------

The sequencer runs ``OFF``, ``BIAS``, ``SEARCH``, ``ACQUIRE`` and ``LOCKED``. ``cal`` is asserted on entry
to ``BIAS`` and held for 50 reference cycles, so the filter is precharged to ``vmid`` before the first
count. In ``SEARCH`` the logic sets ``band_fast`` and runs a binary search over the 3-bit band. Each trial
band is held for 16 cycles and then ``fb`` is counted over 32 reference cycles against 32. A last trial
counts the neighbouring band on the other side of the target and keeps whichever count is nearer 32. The
band left is then at most half a step plus one count from the target, which the control voltage reaches
from ``vmid`` at every corner. In ``ACQUIRE`` the loop is closed.

Calibration fails only when an end band cannot reach the target. The search holds the control voltage at
``vmid``, and the control voltage still covers about 13% (about four counts of 32) on either side, so an
end band whose count is off by four counts or less in the same direction enters ``ACQUIRE`` as any other
band does. Only an end band that counts wrong by more than that sets ``cal_fail``, parks the sequencer and
turns the pump off.

Lock detector
-------------

The detector accumulates the difference between the ``ref`` and ``fb`` edge counts. Lock is declared when
the difference has stayed unchanged for 64 cycles. Loss of lock is flagged when the difference departs
from its locked value by two, or by one for 64 consecutive cycles. A slip or a small frequency error is
then caught, while a band step that briefly carries an ``fb`` edge past the sample is not.

After a loss, lock is declared again only when the difference has stayed unchanged for 64 cycles and the
window comparators report neither ``above`` nor ``below``. In band 0 or band 7 the window condition is not
applied, because no further band can be reached there. Without this rule a clock held a fraction of a
percent off frequency by a saturated control voltage would be declared locked again before the 256-cycle
recovery could step the band.

Recovery and tracking
---------------------

On loss of lock the sequencer returns to ``ACQUIRE``. If lock is not regained in 256 cycles, the band
steps by one toward the side where the window comparators see the control voltage, and after a second
failure the sequencer returns to ``SEARCH``. In ``LOCKED`` with ``track_en`` set, ``above`` held for 16
cycles steps to the next faster band and ``below`` held for 16 cycles to the next slower one. The tracker
then waits 256 cycles, longer than a band transition. At band 0 or band 7 it sets ``band_limit`` instead
of stepping.

Changing N
----------

A write to ``n`` drives the counter's ``m[3:0]`` and the pump's ``cp_code`` at once. The counter is a
shift register with a feedback gate and no reload, so the new modulus changes the cycle within five
``fb`` clocks, wherever the count stands, and the ``fb`` period in which the write lands can be shorter or
longer than either modulus. The lock detector sees the change as a loss, and the sequencer returns to
``ACQUIRE`` as it does for any loss.
