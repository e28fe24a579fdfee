Dummy follower of the charge pump
=================================

Between pulses the pump steers both sources into the node dummy. Every steering edge moves ps or ns between dummy and out, so any difference between the two voltages reaches out as the charge of those nodes. The amplifier that drives dummy is therefore a two-stage follower. Its NMOS and PMOS input pairs together cover out from 0.25 to 0.95 V at vdd 1.14 V. Their drain currents are summed into the node h through low-voltage cascode mirrors (gate bias vcp and vcn), so every mirror device works at the drain voltage of its diode. The second stage is an NMOS common-source device with a PMOS current source from vbp, compensated by 2.4 pF in series with about 5 kOhm from h to dummy. A further 4 pF of MIM capacitance sits on dummy. It was designed to replace the two five-transistor buffers described in Pump offset at the lowest code, which settle 6 mV above out at 0.30 V, and was run with the reworked phase detector in the third attempt at the loop gain (note Model: gain of the phase detector and pump). It is not in analog/cp.sp, because that attempt missed the loop's lock rows, and its netlist is kept at the end of this note.

Static error and output impedance
---------------------------------

The table gives dummy minus out with the switches at rest, over out from 0.30 to 0.85 V, and the largest output impedance of the follower up to 6 GHz (scratch DC and AC deck of the pump alone, schematic).

=======  ====  ===============  ================
corner   code  error (mV)       peak impedance
=======  ====  ===============  ================
tt       0     -0.03 to +0.20   990 Ohm
tt       15    -0.14 to +0.28   610 Ohm
ss_hot   0     -0.56 to +0.68   1.2 kOhm
ss_hot   7     -0.64 to +1.25   1.0 kOhm
ff_cold  0     -0.17 to +0.15   760 Ohm
ff_cold  15    -0.10 to +0.17   530 Ohm
=======  ====  ===============  ================

The impedance peaks lie between 10 and 30 MHz. The worst static error is at ss_hot and out 0.85 V, where the PMOS pair is off and the NMOS pair alone drives the first stage.

Detector deck against an ideal dummy
------------------------------------

The detector deck was run with the pump as built and with dummy held at out by an ideal source (schematic, out 0.30, 0.45, 0.55 and 0.85 V, skews -20, -10, 0, 10 and 20 ps, the reworked phase detector of PFD reset timing against input skew). The difference column is the largest charge difference over the five skews. The offset is the skew of zero net charge and the ratio is the charge slope over the mean DC current, each with the ideal dummy's figure after it.

=======  ====  ======  ===============  ============  ===========
corner   code  out V   difference (fC)  offset (ps)   ratio
=======  ====  ======  ===============  ============  ===========
tt       0     0.30    0.38             -9.7 / -9.6   1.20 / 1.29
tt       0     0.45    0.25             0.6 / 1.1     1.30 / 1.35
tt       0     0.55    0.19             3.7 / 4.1     1.42 / 1.45
tt       0     0.85    0.22             1.6 / 1.5     1.34 / 1.39
tt       7     0.30    0.43             0.5 / 0.7     1.26 / 1.32
tt       7     0.45    0.46             7.6 / 8.2     1.37 / 1.40
tt       7     0.55    0.27             7.8 / 8.0     1.50 / 1.49
tt       7     0.85    0.27             3.4 / 3.2     1.36 / 1.41
tt       15    0.30    0.97             10.6 / 11.0   1.26 / 1.30
tt       15    0.45    0.57             11.2 / 11.4   1.50 / 1.51
tt       15    0.55    0.27             10.8 / 10.9   1.53 / 1.52
tt       15    0.85    0.55             7.2 / 7.3     1.44 / 1.46
ss_hot   0     0.30    0.43             0.4 / 0.4     1.21 / 1.35
ss_hot   0     0.45    0.41             9.0 / 9.4     1.33 / 1.40
ss_hot   0     0.55    0.24             8.4 / 8.5     1.39 / 1.44
ss_hot   0     0.85    0.43             0.0 / 0.8     1.29 / 1.38
ss_hot   7     0.30    1.02             9.2 / 9.6     1.29 / 1.39
ss_hot   7     0.45    0.73             12.8 / 13.1   1.39 / 1.45
ss_hot   7     0.55    0.39             11.5 / 11.6   1.44 / 1.48
ss_hot   7     0.85    0.88             3.9 / 4.7     1.36 / 1.43
ff_cold  0     0.30    0.43             -8.1 / -8.2   1.05 / 1.11
ff_cold  0     0.45    0.12             -6.9 / -6.9   1.69 / 1.69
ff_cold  0     0.55    0.29             -0.8 / -0.6   1.38 / 1.43
ff_cold  0     0.85    0.63             -1.8 / -2.6   1.43 / 1.32
ff_cold  7     0.30    0.26             -4.2 / -4.5   1.21 / 1.22
ff_cold  7     0.45    0.18             0.8 / 1.0     1.38 / 1.40
ff_cold  7     0.55    0.15             5.9 / 5.8     1.35 / 1.36
ff_cold  7     0.85    0.08             -0.1 / -0.0   1.40 / 1.41
=======  ====  ======  ===============  ============  ===========

The old buffer with its 1 pF differed from the ideal dummy by up to 3.9 fC at code 0 and tt (out 0.30 V, -20 ps).

Four points exceed 0.7 fC, all at the largest charge per cycle. The dummy node receives minus the net charge that out receives, so the follower carries an average error current of the net charge times 250 MHz. Its output impedance near 10 to 30 MHz (0.6 to 1.2 kOhm) turns that into a slow error of about 1 mV, and the difference grows with the net charge rather than with the skew (ss_hot, code 7, out 0.30 V: 1.02 fC at -20 ps where the charge is -10.8 fC, 0.16 fC at +20 ps where it is +4.0 fC). The same deck with dummy driven by an ideal source through 250 Ohm and 4 pF stayed within 0.3 fC of the ideal dummy at code 15 and 0.55 V, so a faster second stage would close the gap, but the supply budget leaves no current for it.

Bench figures
-------------

Bench cp (schematic) gives the code currents within 0.002% of the pump with the old buffer at every corner, and every row of the bench is met (clamp_up_current 1.9, 122 and -1.4 nA, pump_up_085 at least 99.9998% at tt, ss_hot and ff_cold). The idle supply current at code 11 rose from 0.820 to 1.000 mA at tt, from 0.813 to 0.993 mA at ss_hot and from 0.796 to 0.974 mA at ff_cold. The follower's bias comes from ibias, so its current scales with the code as the old buffer's did.

The testbench cp_offset (schematic) gives, in ps:

=======  ====  ======  ======  ======
corner   code  0.30 V  0.68 V  0.85 V
=======  ====  ======  ======  ======
tt       0     -7.8    +6.6    +2.2
tt       8     +2.2    +8.1    +4.4
tt       15    +11.0   +10.1   +7.4
ss_hot   0     +0.1    +9.4    +0.2
ss_hot   8     +11.3   +11.6   +5.2
ss_hot   15    +6.0    +12.7   +10.1
ff_cold  0     -12.8   +3.1    +1.6
ff_cold  8     -3.8    +5.6    +3.1
ff_cold  15    +2.9    +7.5    +5.1
=======  ====  ======  ======  ======

The row pump_offset holds at 11.0, 12.7 and 12.8 ps. These runs used the reworked phase detector as described in PFD reset timing against input skew. With the next revision of the phase detector (70 devices instead of 68) the same pump reads at code 0 +2.6, -5.0 and -8.6 ps at tt, +6.8, -7.5 and -16.7 ps at ss_hot, and -0.2, -0.4 and -4.2 ps at ff_cold (0.30, 0.68 and 0.85 V). The largest figures are then 11.6, 16.7 and 5.0 ps, so the row fails at ss_hot at code 0 and 0.85 V.

Designs that did not work
-------------------------

Every figure in this section comes from the scratch DC and AC deck of the pump alone at code 0 (schematic) unless a bench is named.

- A single-stage follower whose output devices mirrored the input pairs eight times (about 1.5 mS) settled 6 mV above out at 0.30 V and 4 mV below it at 0.85 V at tt, because its output devices saw drain voltages far from their diodes'. A slow integrating trim on dummy ran out of range at the ends. With 2 um long output devices the gate capacitance of the mirrors placed a pole near 25 MHz, so the output impedance peaked at 1.6 kOhm at 30 MHz and the follower rang.
- A two-stage follower with plain mirrors was 2.5 mV off whenever h did not sit at the NMOS diode voltage, and 2 mV off at ss_hot and ff_cold when it did at tt.
- An output stage of 115 uA at code 0 raised the supply current of bench cp at code 11 by 263 uA (tt), above the budget of 200 uA. The input tails were halved and the output stage cut to 90 uA.
- With vcn from a 2 um by 8 um diode the NMOS cascodes left their diodes only 0.04 V at ss_hot (code 7), and the error reached 3.5 mV at 0.85 V (code 0). A 2 um diode put the masters at the edge of saturation and left 1.2 mV in mid-range at ss_hot (code 7). The 4 um diode is the compromise.
- Halving the fold diodes, to give them the current density of the summing diodes, moved the error at tt and code 7 to -1.4 mV at 0.85 V.
- 7 pF instead of 4 pF on dummy did not lower the impedance peak (1.07 against 1.05 kOhm at tt) and slowed the step response. Compensation of 1.2 to 1.7 pF with 5 to 7.5 kOhm lowered the error 8 ns after a 5 uA step by 5% at most (ss_hot, code 7).

Zero-skew charge
----------------

With the follower the static offset of the detector deck at code 0 stays outside 8 ps at tt and 0.30 V (-9.7 ps), at ss_hot and 0.45 and 0.55 V (+9.0 and +8.4 ps) and at ff_cold and 0.30 V (-8.1 ps). The ideal dummy gives the same figures within 1 ps, so the rest lies in the switches and the pulses. The offsets at codes 7 and 15 are larger, not smaller, because the zero-skew charge grows with the code (tt, 0.55 V: -0.7, -3.3 and -10.9 fC at codes 0, 7 and 15), so most of it follows the pump current rather than a fixed charge.

Two changes at the switches were tried, each first with the ideal dummy (detector deck, code 0, schematic):

- The NMOS half of each up transmission gate, and the replica finger that matches it, 3 um wide instead of 4 um. At tt and 0.30 V the zero-skew charge fell from +1.55 to +0.43 fC (offset -9.6 to -2.4 ps). At ss_hot and 0.45 V it went from -2.01 to -2.17 fC (+9.4 to +10.0 ps).
- The gate loads on dn and dnb with source and drain on vdd instead of ps. The same two points moved to +1.10 fC (-7.8 ps) and -1.41 fC (+6.7 ps), and the dn pulse came out about 2 ps shorter at half swing.

With both changes and the follower the detector deck gave these offsets at code 0, in ps, and bench cp kept its code currents within 0.003% with every row met:

=======  ======  ======  ======  ======
corner   0.30 V  0.45 V  0.55 V  0.85 V
=======  ======  ======  ======  ======
tt       -1.8    +1.7    +1.8    -0.3
ss_hot   +4.9    +6.8    +5.2    -1.7
ff_cold  -0.3    +3.9    +5.1    +2.1
=======  ======  ======  ======  ======

The testbench cp_offset (schematic) read +2.4, -7.8 and -10.0 ps at tt and +7.0, -10.7 and -18.0 ps at ss_hot at code 0 (0.30, 0.68 and 0.85 V), but these runs already used the next revision of the phase detector. With that revision and the switches unchanged the bench reads -16.7 ps at ss_hot and 0.85 V (see Bench figures), so the switch changes added about 1.3 ps there and most of the shift came with the detector. The changes were taken out again because the comparison with the ideal dummy in this note was made without them. They are the first step to retry once the detector is settled, judged on cp_offset as well as on the detector deck.

A device whose source and drain are both on out returns its channel and overlap charge within the cycle, so it cannot change the net charge of a cycle by itself. It acts only through the load it adds to a control line. Half-size complements on out (NMOS gated by dnb and by upb, PMOS gated by up) moved the zero-skew charge at tt, code 0 and 0.30 V from +1.55 to +0.99 fC (ideal dummy, offset -9.6 to -6.8 ps), and the up pulse came out 0.8 ps shorter. The NMOS device on dnb alone moved the charge by 0.05 fC and the one on upb by 0.17 fC. Only that point was run, and the complements were not kept.

Candidate netlist
-----------------

The follower as run above, in place of the section dummy buffer of analog/cp.sp (schematic):

.. code-block:: none

   * dummy follower
   * A two-stage amplifier holds dummy at out, because every steering edge carries the charge of
   * ps and ns times their voltage step into out. Both input pairs feed low-voltage cascode mirrors
   * that sum into h, so every mirror device sits at the drain voltage of its diode and the
   * follower stays within 1.3 mV of out from 0.30 to 0.85 V at every corner.
   xmbc1 vcn vbp vdd vdd sg13_lv_pmos w=8u l=1u
   xmbc2 vcn vcn vss vss sg13_lv_nmos w=2u l=4u $ 0.51 V at tt and 0.58 V at ss_hot, a compromise between the drain voltages of the mirrors and of their cascodes
   xmbc3 vcp ibias vss vss sg13_lv_nmos w=6u l=3u
   xmbc4 vcp vcp vdd vdd sg13_lv_pmos w=2u l=2u $ about vdd - 0.63 V, leaves the pmos mirrors 0.16 V

   * follower nmos pair
   xmtf tf ibias vss vss sg13_lv_nmos w=6u l=3u m=2
   xmfa sp dummy tf vss sg13_lv_nmos w=4u l=2u $ narrow, so that tf sits 0.23 V under sp at out 0.85 V and ss_hot
   xmfb fp out tf vss sg13_lv_nmos w=4u l=2u

   * follower pmos pair
   xmtg tg vbp vdd vdd sg13_lv_pmos w=8u l=1u
   xmga sn dummy tg vdd sg13_lv_pmos w=32u l=2u
   xmgb fn out tg vdd sg13_lv_pmos w=32u l=2u

   * follower pmos mirrors
   xmdsp spa sp vdd vdd sg13_lv_pmos w=8u l=1u m=2
   xmdspc sp vcp spa vdd sg13_lv_pmos w=4u l=0.5u m=2
   xmdfp fpa fp vdd vdd sg13_lv_pmos w=8u l=1u m=2
   xmdfpc fp vcp fpa vdd sg13_lv_pmos w=4u l=0.5u m=2
   xmmfp fma fp vdd vdd sg13_lv_pmos w=8u l=1u m=2
   xmmfpc sn vcp fma vdd sg13_lv_pmos w=4u l=0.5u m=2
   xmhp hpa sp vdd vdd sg13_lv_pmos w=8u l=1u m=2
   xmhpc h vcp hpa vdd sg13_lv_pmos w=4u l=0.5u m=2

   * follower nmos mirrors
   xmdsn sna sn vss vss sg13_lv_nmos w=2u l=1u m=2
   xmdsnc sn vcn sna vss sg13_lv_nmos w=2u l=0.5u m=2
   xmdfn fna fn vss vss sg13_lv_nmos w=2u l=1u m=2
   xmdfnc fn vcn fna vss sg13_lv_nmos w=2u l=0.5u m=2
   xmmfn fnb fn vss vss sg13_lv_nmos w=2u l=1u m=2
   xmmfnc sp vcn fnb vss sg13_lv_nmos w=2u l=0.5u m=2
   xmhn hna sn vss vss sg13_lv_nmos w=2u l=1u m=2
   xmhnc h vcn hna vss sg13_lv_nmos w=2u l=0.5u m=2

   * follower output stage
   xmon dummy h vss vss sg13_lv_nmos w=2u l=1u m=7
   xmop dummy vbp vdd vdd sg13_lv_pmos w=8u l=1u m=14 $ 90 uA at code 0, sized to the supply budget
   xrf h hc vss rppd w=1u l=20u $ about 5 kOhm, damps the output impedance peak near 20 MHz
   xcf hc dummy cap_cmim w=40u l=40u $ 2.4 pF

   xcd dummy vss cap_cmim w=26u l=26u m=4 $ 4 pF, holds one cycle's skew charge at code 15 to a few mV
