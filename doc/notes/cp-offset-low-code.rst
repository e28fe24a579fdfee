Pump offset at the lowest code
==============================

With the four-bit code the pump offset bench (cp_offset, schematic, no mismatch) reads the offsets below, fb minus ref at the phase detector, in ps. The row pump_offset (at most 15 ps) holds at every corner, but the largest figure at ff_cold rose from 6.3 ps with the three-bit pump to 9.7 ps, at code 0 and 0.30 V.

=======  ====  ======  ======  ======
corner   code  0.30 V  0.68 V  0.85 V
=======  ====  ======  ======  ======
tt       0     -8.7    +5.5    -0.4
tt       8     -0.3    +6.7    +1.6
tt       15    +6.1    +7.7    +4.0
ss_hot   0     -4.4    +6.1    +0.5
ss_hot   8     +5.2    +8.0    +2.1
ss_hot   15    +8.6    +8.9    +5.3
ff_cold  0     -9.7    +3.1    -1.8
ff_cold  8     -2.6    +4.2    -0.2
ff_cold  15    +1.6    +5.1    +1.5
=======  ====  ======  ======  ======

Code 0 is now 150 uA where it was 213 uA. At ff_cold and 0.30 V the same pump with twice the bias current (two bias blocks on ib_cp, about 295 uA at code 0) read -4.4 ps against -9.7 ps, so the offset at that point is a fixed charge of about 1.4 fC per cycle divided by the pump current, and the lower bottom of the code range alone makes it larger. Most of that charge comes from the dummy branch. In a test copy of the bench with the pump's dummy node held at exactly 0.30 V by an ideal source, the figure at ff_cold fell to -3.5 ps. The dummy buffer sits 6 mV above out at 0.30 V in the operating point and 11 mV above it on average during the run, and the ps and ns nodes carry that difference onto out each time the steering changes. The larger source arrays of the four-bit pump add capacitance on both nodes. In the operating point the buffer's error runs from +6 mV at out 0.25 V to -7 mV at 0.85 V, so it behaves as a follower with a gain near 0.98 rather than as an offset. A longer mirror in the buffer's PMOS half (l=4u instead of 1u) left the figure at -10.1 ps, and longer devices throughout the buffer (l=3u) brought the operating-point error at 0.30 V only from 6.3 to 4.6 mV. The circuit was left as it is because the row holds with 5.3 ps to spare. The fix would be a dummy buffer that follows out within about 1 mV at 0.30 V.

With the dummy follower
-----------------------

A two-stage follower in place of the dummy buffer (Dummy follower of the charge pump, not yet in analog/cp.sp) stays within 1.3 mV of out from 0.30 to 0.85 V at every corner. With it and the reworked phase detector of PFD reset timing against input skew, the pump offset bench (cp_offset, schematic) reads at code 0 -7.8, +6.6 and +2.2 ps at tt, +0.1, +9.4 and +0.2 ps at ss_hot, and -12.8, +3.1 and +1.6 ps at ff_cold (0.30, 0.68 and 0.85 V). The largest figures over all codes are 11.0, 12.7 and 12.8 ps. With the next revision of the phase detector the same pump reads 11.6, 16.7 and 5.0 ps, the largest at ss_hot, code 0 and 0.85 V, so the row then fails at ss_hot. At ff_cold and 0.30 V the offset is now set by the switches and the pulse widths, since the detector deck gives -8.2 ps there with dummy held at out by an ideal source.
