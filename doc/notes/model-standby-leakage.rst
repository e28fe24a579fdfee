model: vctrl in standby at 125 C
================================

In standby the hold switch isolates C1, the phase detector is disabled and the pump's sources stay on, steered into the dummy branch. The relock bench measures the current that leaves C1 through the open hold switch and the current that leaves vctrl, both held at the lock voltage by sources in an operating point with the oscillator and dividers stopped.

At tt and 125 C (relock, schematic, band 4, lock at 0.690 V) about 2.2 nA flows into C1 and 3.5 nA into vctrl. The pump's output, the varactor wells and the calibration switch all sit on vctrl, and the share of each was not traced. Over 100 us C1 rises by 14 mV. vctrl alone carries only C2 (0.75 pF), so the same current raises it by 0.47 V, to 1.16 V.

The event-driven model holds vctrl in standby, so the bench moves vctrl by the measured current over the standby time itself, limited to the rails, before the wake-up. The charge on C2 then shares with C1 through R when the hold switch closes, and at tt and 125 C the loop relocked within 40 ppm 0.72 us after the oscillator was restarted, the wake-up wait of 32 clk_ref4 cycles included. A linear drift to the rail is the worse case, because the leakage of the off switches falls as vctrl approaches the source node.
