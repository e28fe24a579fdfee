Static phase spread: timing mismatch of the clock buffers and detector
======================================================================

Ten mismatch samples of bench pfdcp at tt spread by 6.5 ps (one sigma) at 0.30 V and by 5.1 ps at 0.85 V, and sample 8 reached -18.2 ps against the 15 ps limit of the static_phase row (run bench.pfdcp4_tt_samples, schematic, note Static phase error under mismatch). The spread was nearly the same at both lock points although the pump current differs threefold (codes 3 and 13). A charge error would shrink with the current, so most of the spread had to be timing.

Mismatch model
--------------

The kit draws, for every device instance, a threshold shift of 3.9 mV um (NMOS) or 2.2 mV um (PMOS) over the square root of W L m, a mobility factor of 0.5 %um or 0.33 %um over the same root, and a width and length error of 4 nm and 2 nm (one sigma). The width and length errors do not shrink with area or with m. At 0.13 um a 2 nm longer PMOS carries 2.1% less current (0.18 um: 0.95%), which equals a 10 mV threshold shift at any width, while the NMOS changes by less than 0.3%. The figures in this section come from scratch decks at tt (schematic).

Sample 8 by blocks
------------------

Sample 8 was rerun in a scratch copy of the bench (runs s8_*) with the kit's own draws of seed 8 read from the netlist and applied through a copy of the model wrapper that takes them as instance parameters. With every draw applied it gives -18.22 ps, as the bench did, and with none -2.74 ps (tt, 0.30 V, code 3). The table applies one block's draws at a time.

===============================  ==========  ===========
draws applied                    phase (ps)  change (ps)
===============================  ==========  ===========
none                             -2.74       0
clkbuf on fb                     -7.67       -4.93
clkbuf on ref                    -4.70       -1.96
pfd input inverters              -6.07       -3.33
pfd flip-flops and reset         -3.25       -0.51
pfd output paths                 -3.92       -1.18
pump dummy follower              -4.99       -2.25
pump replica amplifier           -2.73       +0.01
pump sources, sinks and mirrors  -2.83       -0.09
pump switches and their loads    -2.97       -0.23
bias, filter, decode and clamp   -2.69       +0.05
every device                     -18.22      -15.48
===============================  ==========  ===========

The clock buffers and the detector's input inverters make two thirds of the error. The follower offset costs 0.50 ps per mV at code 3 and 0.30 V. The replica amplifier's offset (2.3 mV sigma against out in the DC deck below) sets the up-to-down ratio only through the output resistance of the sources, and it is negligible, as are the current sources themselves.

Sensitivities
-------------

A scratch deck (run sens) of a clkbuf on each input and one pfd, each output loaded with 60 fF, gives the input-referred timing offset as the skew at which the up and dn pulses are equally wide. Each device was shifted by 10 mV of threshold and by 2 nm of length in turn. The last column is for one device and combines the threshold sensitivity times the kit's sigma for that device with the length sensitivity times 2 nm. The two devices named in a row have equal and opposite sensitivities.

==================  ==========  =========  ==========  =========  ==========
device              W/L (um)    ps per mV  sigma (mV)  ps per nm  sigma (ps)
==================  ==========  =========  ==========  =========  ==========
pfd xmu10, xmd10    3 / 0.13    0.161      3.5         0.80       1.70
clkbuf xmn1         0.5 / 0.13  0.108      15.3        0.02       1.66
pfd xmua1n, xmda1n  1.5 / 0.13  0.179      8.8         0.04       1.59
clkbuf xmp2         2 / 0.13    0.099      4.3         0.59       1.26
pfd xmri2p, xmfi2p  2 / 0.13    0.088      4.3         0.52       1.11
pfd xmu4, xmd4      1.5 / 0.13  0.111      8.8         0.03       0.98
pfd xmu7, xmd7      3 / 0.13    0.084      3.5         0.46       0.97
clkbuf xmn3         2 / 0.13    0.105      7.6         0.05       0.81
pfd xmua2p, xmda2p  8 / 0.13    0.075      2.2         0.36       0.73
clkbuf xmp4         8 / 0.13    0.059      2.2         0.34       0.69
==================  ==========  =========  ==========  =========  ==========

Over every device the deck gives 4.1 ps from thresholds and 3.8 ps from lengths. It takes the up pulse for the up side, while the pump's PMOS switch follows upb, so it overstates the flip-flops and output paths against the bench (sample 8: -1.7 and -2.0 ps predicted, -0.5 and -1.2 ps in the bench) and understates the buffers.

A DC deck of the pump at rest with out forced (run cpsens) gives the follower's offset per millivolt of threshold shift (tt, code 3):

============  ==========  ==========  ==========
devices       sigma (mV)  out 0.30 V  out 0.85 V
============  ==========  ==========  ==========
xmhn, xmdsn   1.95        0.87        1.16
xmmfn, xmdfn  1.95        0.68        0.08
xmfa, xmfb    1.38        0.32        0.93
xmhp, xmdsp   0.55        0.89        1.20
every device              3.20 mV     3.91 mV
============  ==========  ==========  ==========

The NMOS fold mirrors pass their threshold to dummy almost one for one, because they work at nearly the gm of the input pairs.

Changes
-------

Only the rising edge of clkbuf reaches the pfd, so the four devices that drive it were widened and the falling edge was left slower. The detector's second input inverters have PMOS devices at 0.18 um, and the follower's NMOS mirrors keep their W/L at four times the area. No device was added, removed or reconnected, and the flip-flops, the reset loop and the output paths are unchanged, so the reset overlap stays where it was.

======  =========================  ==========  ==========
cell    device                     before      after
======  =========================  ==========  ==========
clkbuf  xmn1                       0.5 / 0.13  1.5 / 0.13
clkbuf  xmp2                       2 / 0.13    4 / 0.13
clkbuf  xmn3                       2 / 0.13    4 / 0.13
clkbuf  xmp4                       8 / 0.13    16 / 0.13
pfd     xmri2p, xmfi2p             2 / 0.13    4 / 0.18
cp      xmdsn, xmdfn, xmmfn, xmhn  2 / 1, m=2  4 / 2, m=2
======  =========================  ==========  ==========

The clkbuf input now loads the divider's q with about 4 fF instead of 2 fF (scratch AC deck, tt). In the timing deck with mismatch (runs tmc2, 30 samples each, the same draws before and after) the sigma of the buffer skew fell from 3.0 to 1.8 ps and that of the input-referred offset from 4.8 to 3.6 ps. In the DC deck the follower's sigma fell to 1.86 mV at 0.30 V and 2.78 mV at 0.85 V, and its output impedance peak rose by 2 to 6% (at most 1.17 kOhm, ss_hot, code 3, out 0.85 V).

Results
-------

Bench pfdcp with ten mismatch samples at each corner (run spread.pfdcp_samples, schematic) gives these signed phase errors in ps, fb minus ref at the clkbuf inputs:

=======  ======  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====
corner   vlock   code  1     2     3     4     5     6     7     8     9     10
=======  ======  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====
tt       0.30 V  3     +4.2  -1.9  -6.2  -0.6  -9.4  -6.2  -3.2  -9.6  -6.6  +3.9
tt       0.85 V  13    +5.7  -3.6  -4.2  +0.2  -6.6  -4.6  -1.1  -4.8  -5.3  +3.6
ss_hot   0.30 V  4     +7.3  -1.7  -5.8  +2.0  -9.2  -5.3  -1.4  -8.4  -5.7  +8.4
ss_hot   0.85 V  13    +8.4  -4.9  -4.7  +1.7  -7.4  -4.8  -0.3  -4.9  -5.6  +6.2
ff_cold  0.30 V  3     +2.9  -1.1  -4.3  -0.8  -7.3  -4.6  -2.6  -7.8  -5.0  +2.2
ff_cold  0.85 V  11    +2.1  -4.1  -4.8  -2.1  -7.0  -5.4  -2.9  -6.0  -5.9  +0.3
=======  ======  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====

The row static_phase holds at every corner, with 9.6 ps at worst (tt, 0.30 V, sample 8). The sigma columns below are over the ten samples. The figures before the change come from run bench.pfdcp4_tt_samples at tt, with the same pump, and at ss_hot and ff_cold from runs bench.pfdcp_ss_hot_samples and bench.pfdcp_ff_cold_samples, which used the previous pump revision with the reruns listed in Static phase error under mismatch, so those two rows compare less closely.

=======  ======  ============  ============  ===========  ===========  ==========
corner   vlock   worst before  sigma before  worst after  sigma after  mean after
=======  ======  ============  ============  ===========  ===========  ==========
tt       0.30 V  18.2          6.5           9.6          5.0          -3.6
tt       0.85 V  12.0          5.1           6.6          4.1          -2.1
ss_hot   0.30 V  20.1          7.6           9.2          6.2          -2.0
ss_hot   0.85 V  22.7          6.1           8.4          5.4          -1.6
ff_cold  0.30 V  23.6          6.5           7.8          3.7          -2.9
ff_cold  0.85 V  13.4          3.6           7.0          3.0          -3.6
=======  ======  ============  ============  ===========  ===========  ==========

Without mismatch the phase error moved by at most 1.5 ps (runs bench.pfdcp4_tt, bench.pfdcp4_ss_hot and bench.pfdcp4_ff_cold before, the nominal points of run spread.pfdcp_samples after):

=======  ======  ====  ===========  ==========
corner   vlock   code  before (ps)  after (ps)
=======  ======  ====  ===========  ==========
tt       0.30 V  3     -2.74        -1.49
tt       0.85 V  13    -2.04        -0.78
ss_hot   0.30 V  4     -0.43        +0.50
ss_hot   0.85 V  13    -1.02        -0.18
ff_cold  0.30 V  3     -2.71        -1.27
ff_cold  0.85 V  11    -4.09        -2.58
=======  ======  ====  ===========  ==========

The spur row holds with the worst sample at -81.1 dBc (tt, 0.30 V, sample 8).

Bench cp and the testbench cp_offset (run spread.checks, schematic) hold every row. The table gives each figure before and after the change, before from runs phase.cp_tt, phase.cp_ss_hot and phase.cp_ff_cold and runs phase.cp_offset2_tt, phase.cp_offset2_ss_hot and phase.cp_offset2_ff_cold, which used the same pump and detector without these changes. The code currents and their up-to-down mismatch (0.07, 1.15 and 0.07% at the worst code), clamp_up_current (2.1, 120.6 and -1.0 nA) and pump_up_085 (at least 99.9998%) did not change.

=======  =============  =============  ===============  ================
corner   overlap (ps)   idd_pfd (mA)   idd_cp (mA)      pump_offset (ps)
=======  =============  =============  ===============  ================
tt       96.6 / 97.1    0.134 / 0.139  1.0002 / 1.0002  5.55 / 5.63
ss_hot   135.5 / 136.2  0.125 / 0.130  0.9925 / 0.9925  6.59 / 6.87
ff_cold  67.6 / 67.9    0.144 / 0.150  0.9741 / 0.9741  4.29 / 4.14
=======  =============  =============  ===============  ================

Remaining spread
----------------

The PMOS pull-ups of the flip-flops (xmu10, xmd10, xmu7, xmd7) and the first output inverters (xmua1n, xmda1n) now lead the timing deck. Sample 5 is the clearest case, with xmu10 2.9 nm short and xmd10 3.7 nm long. They were left alone because every size on yu, qu and rst moves the reset overlap (in the timing deck xmua1n at 3 um alone widened the pulses from 95 to 146 ps). A longer channel for those PMOS devices, with the overlap set again at the NOR pull-up, is the next step.
