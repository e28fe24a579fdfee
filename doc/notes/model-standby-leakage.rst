model: vctrl in standby at 125 C
================================

In standby the hold switch isolates C1, the phase detector is disabled and the pump's sources stay on, steered into the dummy branch. The relock bench measures the current that leaves C1 through the open hold switch and the current that leaves vctrl, both held at the lock voltage by sources in an operating point with the oscillator and dividers stopped.

Over 100 us at 125 C (relock, schematic) the bench measured:

=======  =====  ===========  ================  ===================  =============  =============
corner   band   lock (V)     into C1 (nA)      into vctrl (nA)      C1 rise (mV)   relock (us)
=======  =====  ===========  ================  ===================  =============  =============
tt       4      0.710        2.10              3.37                 13.9           0.708
ss_hot   4      0.484        2.56              4.11                 15.5           0.668
ff_cold  6      0.438        3.83              6.32                 28.1           0.764
=======  =====  ===========  ================  ===================  =============  =============

The pump's output, the varactor wells and the calibration switch all sit on vctrl, and the share of each was not traced. vctrl alone carries only C2 (0.7 to 0.8 pF), so the same current would raise it by 0.45 to 0.9 V over 100 us, to the supply at ff_cold.

The event-driven model holds vctrl in standby, so the bench moves vctrl by the measured current over the standby time itself, limited to the rails, before the wake-up. The charge on C2 then shares with C1 through R when the hold switch closes. The relock time runs from the oscillator's restart, the wake-up wait of 32 clk_ref4 cycles included, to a frequency within 40 ppm over ten reference cycles. The currents were measured at the lock voltage only, so the drift is taken as linear up to the rail.

Bench relock now takes these currents from the whole deck held in standby, as its own standby runs do (doc/notes/standby-bench.rst).
