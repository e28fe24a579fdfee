Run time of the deck benches
============================

The plain deck benches vco, div, cp and outbuf printed no CPU time, and in the clean-clone run of bec9d94 they took about 20, 5, 4 to 7 minutes and 17 to 45 s of wall time a corner on the loaded machine. Each deck now ends by printing cpu_s, the user and system time of its own ngspice process, which benches/cpu_time.sh reads from /proc. The rusage command of the installed ngspice prints the elapsed time under the name of CPU time, so it is not used.

Every run below was made with ``signoff sim`` on the schematics, one corner a run, while other simulations shared the machine. The decks before this change print no CPU time, so their figure is the user and system time of the whole ``signoff sim`` process, which adds about 1 s to that of ngspice. Run names are the output folders of these runs: old_* and old2_* for the decks before the change, new*_* for trials, and fin*_* for the decks as committed. The runs new1_div_* ran the committed divider deck.

Oscillator bench
----------------

Every point was its own transient of 6.9 ns from the start kick, read over 15 cycles from 4.5 ns, and a corner took 76 such transients. The nine points of a band now share one transient. The band starts from rest at 0 V and is read over five cycles from 4 ns. Then vctrl steps up through the other eight points, each with a 50 ps ramp, 0.65 ns of settling and five cycles of reading, 1.6 ns a point. The runs for the pushing and the drift still start from rest, and are read over five cycles from 4.5 ns. Against the old bench the 72 frequencies moved by -0.5 to +0.4 MHz at tt and by -0.6 to +1.8 MHz at ss_hot, inside the 2 MHz to which a start from rest had settled at 4.5 ns (Measurement window of the vco bench). The curve files made from the runs fin_vco_* by scripts/vco_curves.py differ from those in tests/cases by -0.5 to +0.4 MHz at tt, -0.6 to +1.8 MHz at ss_hot and -0.4 to +0.1 MHz at ff_cold, and were not replaced.

A first version stepped the bands as well, in one transient of all 72 points (run new1_vco_tt). It read band 7 about 15 MHz low, 8.4293 GHz at 0.90 V against 8.4450 GHz. A band switch that opens couples its gate step into its bank nodes. In a hand run that moved band 6 to band 7 at vdd, a0 fell from 0.24 V to 0.02 V, and a0 and vs then recovered through the 52 kOhm bias resistors for more than 10 ns. Each band therefore starts from rest in a run of its own.

=================  =============  =============  =============  =============  ===============
row figure         tt before      tt now         ss_hot before  ss_hot now     ff_cold now
=================  =============  =============  =============  =============  ===============
fmin_ghz           7.52597        7.52599        7.53115        7.53160        7.48500
fmax_ghz           8.44499        8.44466        8.55821        8.55813        8.29463
overlap_min_mhz    84.22          83.82          60.18          59.51          108.39
kvco_min_mhz_v     114.70         112.51         108.60         106.46         137.44
vox_max_v          1.4626         1.4576         1.3818         1.3796         1.5576
drift_mhz_k        0.0034         0.0024         0.1025         0.1030         0.0559
=================  =============  =============  =============  =============  ===============

The tuning slope is a difference over 0.10 V, so 1 MHz of settling moves it by 10 MHz/V, and it moved by 2.1 to 2.2 MHz/V. The oxide stress reads 2 to 5 mV lower, because points 1 and 5 are now read after the swing has settled rather than on the overshoot of the start.

Divider bench
-------------

The divider bench ran ten frequencies from 6.5 to 12 GHz, each a transient of 64 input cycles and 2.1 ns more at 50 steps a cycle. It now runs 7, 8, 9, 9.5, 10 and 12 GHz, and none above the first failure. fmax_ghz keeps its 0.5 GHz step from 9 to 10 GHz, where its row is judged, and 7 GHz stands for the low end below the lowest band (7.426 GHz, band 0 at 0 V at ff_cold). The bench read 12, 10 and 12 GHz at tt, ss_hot and ff_cold, as before at tt and ss_hot.

Pump bench
----------

An operating point of the pump bench needs dynamic gmin stepping from scratch, about 1650 Newton iterations or 5.4 s of CPU, and the bench made about 50 of them. The four tap codes are now one nested dc sweep, and so are the four clamp points of each code (out at 0.85 V and at vclamp, each with the reference in place and lifted), and the transient of the phase detector stops at 10 ns, after its third cycle, with its supply current averaged over the second. A first version also swept the pump table across all 16 codes and took the idle and leakage points from one sweep (run new3_cp_tt, 285 s at tt). Every change of code inside a sweep fell back to gmin stepping, and so did codes in Gray order, bits ramped over quarter codes and a larger iteration limit, while source stepping failed at some codes and fell back to a transient operating point. At ff_cold the step from out at 0.85 V and code 11 to 0.55 V and code 15 failed outright (run fin_cp_ff_cold, trouble with node xbias.enb). Each code therefore keeps its own sweep, and the idle point its own operating point.

The transient now starts from a reloaded circuit, at the same operating point as the taps. Started from the last clamp or leakage point, its operating point failed at ff_cold (runs fin2_cp_ff_cold and fin3_cp_ff_cold). The leakage point comes last. At ff_cold its operating point fails gmin and source stepping in the old bench and the new one alike, and only the transient operating point gives a value, -1862 nA in run old_cp_ff_cold and +1758 nA in run fin4_cp_ff_cold. At tt the same figure read -161 nA in the old bench and +10.8 nA now, with the pump's nodes within 0.4 mV of each other, inside the solver's tolerance. idle_leak_085_na therefore resolves nothing finer than a few hundred nA, and no row uses it. Every other figure of the bench is within a relative 1e-5 of the old one at tt and ss_hot. At ff_cold vclamp_v reads 60 uV lower, because it is now taken at the idle point, and clamp_up_na reads -1.6925 against -1.6930 nA.

Buffer bench
------------

The buffer bench ran two transients of 2.75 ns in 0.5 ps steps. It now takes 1 ps steps, 120 a cycle, and reads the enabled buffer over periods 16 to 18, so that transient stops at 2.2 ns. The swing and common mode moved by at most 0.16 mV at tt and ss_hot. The disabled buffer is still read over periods 20 to 22, because its supply current falls by nearly 1 uA a ns at 2 ns (1.86 against 1.50 uA at tt when it was read over periods 16 to 18).

At the fast, hot, low-supply crossing (ff_cold at 1.14 V and 125 C) the oscillator bench gives curves within -0.6 to +0.1 MHz of tests/cases/vco_curves_ff_cold_1v14_125c.csv in 194 s (run fin_vco_ff_1v14_125c). There the pump bench gives every figure within a relative 1e-5 of the old deck, in 254 against 301 s (runs fin_cp_ff_1v14_125c and old_cp_ff_1v14_125c). Both decks miss pump_up_085 there with 0.088 %, because the clamp trips at 0.832 V, below the 0.85 V of the row.

CPU time
--------

A corner of the four benches now takes about 560 s of CPU against about 1270 s, so the three corners of a CI run save about 35 CPU-minutes.

======  =======  =================  ============  ===================  =========
bench   corner   run before         CPU s before  run now              cpu_s now
======  =======  =================  ============  ===================  =========
vco     tt       old2_vco_tt        700           fin_vco_tt           221
vco     ss_hot   old_vco_ss_hot     759           fin_vco_ss_hot       218
vco     ff_cold                                   fin_vco_ff_cold      226
div     tt       old_div_tt         189           new1_div_tt          128
div     ss_hot   old_div_ss_hot     194           new1_div_ss_hot      129
div     ff_cold                                   fin_div_ff_cold      93
cp      tt       old_cp_tt          399           fin4_cp_tt           246
cp      ss_hot   old_cp_ss_hot      333           fin4_cp_ss_hot       210
cp      ff_cold  old_cp_ff_cold     260           fin4_cp_ff_cold      193
outbuf  tt       old_outbuf_tt      21            fin2_outbuf_tt       8.2
outbuf  ss_hot   old_outbuf_ss_hot  20            fin2_outbuf_ss_hot   8.1
outbuf  ff_cold                                   fin2_outbuf_ff_cold  8.3
======  =======  =================  ============  ===================  =========
