Drawn oscillator below its range
================================

The first drawn vco_core (LVS matched, one TopMetal1 width error) ran bench vco at 7.822, 7.918 and 7.894 GHz at the top of band 7 at ff_cold, ss_hot and tt, against 8.445 GHz at tt on the schematic with its 30 fF wire loads (the first signoff run of signoff/vco.toml, on the layout of ba081a9, extracted). With the combs described below in place but the resistors still in one row (a7cb30b), the top of band 7 was 8.035, 8.068 and 7.955 GHz at tt, ss_hot and ff_cold, and the amplitude rose to 0.63 to 0.78 V and the oxide voltage to 1.79 V at ff_cold (bench vco on signoff/fumelo.toml, extracted).

Cause
-----

The layout followed the pfdcp script, which takes every source and drain finger up to its channel track by its own Metal2 stub. Three things came of it.

- The bank switches interleave their two switched nodes finger by finger, so that a2 and b2 coupled 24.9 fF through the stubs. An open switch then no longer isolates its capacitor, and the bank's steps lost about a third.
- All resistors stood in one row at the bottom of the cell, 121 um tall because of the 100 and 120 um rppd. d1, d2, g1 and g2 ran about 150 um of Metal4 from there to the detectors and the pair, which loaded d1 with 32.9 fF against the 15 fF of xce1. The detector then saw about 45 % of the tank swing instead of 65 %, and the amplitude loop raised the swing to match.
- The pair's drains and the padding's gates had stubs between the tail's and vs's, which added 8.7 and 8.9 fF to each tank side.

The tank lines themselves carried 53.8 and 54.9 fF (outp and outn, `scripts/net_capacitance.py` on Magic's netlist).

Fix
---

In a7cb30b the pair, the padding and the switches join their tail, vs and b-side fingers under the device with one Metal1 comb, and the tank side and the a-side fingers over the gate with another, each with a single pin. In 927bbf6 the bank's resistors stand right under the switches, and the detector and gate resistors lie flat between the detectors and the tail, next to a row of their own capacitors (xcc, xcd, xce). The bank's columns keep one free slot each side.

This brought the tank lines to 46.8 and 48.3 fF, d1 to 14.1 fF and a2 to b2 to 14.3 fF, and the top of band 7 to 8.169, 8.207 and 8.089 GHz at tt, ss_hot and ff_cold (build/vco_pre, extracted). The switch's own finger-to-finger coupling and the bank nodes' wiring (19 to 36 fF each) remain, so the bank was resized for the steps of the schematic, and xce1 and xce2 were cut to 5 fF, the smallest cap_cmim whose top plate takes a TopVia1, for the detector's division. The note Oscillator core extracted gives the band plan that followed.
