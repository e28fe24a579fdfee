Tank amplitude over temperature
===============================

The amplitude loop compared the two detectors' current with a 40 uA reference mirrored from the bias block. Once the padding no longer drifted (doc/notes/vco-padding-temperature.rst), short runs of band 3 at 0.55 V with the bench's loads (schematic, a test copy with the new padding and the old loop) showed the set point moving with temperature: 0.36, 0.42 and 0.50 V single-ended at -40, 27 and 125 C at tt, and 0.29 to 0.31 V at ss, 1.14 V and -40 C, under the 0.35 V floor. The bias block's output into a diode was 38.1, 50.8 and 65.2 uA at -40, 27 and 125 C (DC run, tt), nearly proportional to absolute temperature, while the detectors' transconductance falls with mobility. Both raise the set point with temperature. The frequency follows the amplitude by several hundred MHz per volt through the pair and the varactors, so the amplitude also set most of the remaining drift.

Fix
---

The reference is now a replica pair, equal to the two detectors, whose gates sit a fixed step delta above the detectors' bias vdb. vdb is a diode equal to one detector, fed through two rppd from vdd_vco, and delta is the drop on the lower of them (about 0.16 V). With the detectors near class B, their average current equals the replica's when the detector swing is about twice delta, whatever the mobility and threshold, so the set point no longer follows the bias block or the detectors' k. The coupling divider was changed to 41 fF against 15 fF and the detector gate, which puts 65 % of the tank swing on the detectors.

Two other references were tried first. A delta taken from the bias block's current through an rppd rose 70 % with temperature and gave 0.32 to 0.56 V at tt over -40 to 125 C. A square-law pair biased plus and minus delta from a divider of vdd_vco cancelled k exactly, but its swing signal was 2 % of the idle current, and the drain voltage difference between the detectors and the replica shifted the set point to 0.49 and 0.62 V at -40 and 125 C.

Remaining spread
----------------

delta is a ratio of vdd_vco less one Vgs, so the set point still rises with supply and falls with threshold. The amplitude over every band and window point (bench vco, schematic) is given below.

=====================  ===============
run                    amplitude
=====================  ===============
tt                     0.472 to 0.482 V
ss_hot                 0.424 to 0.440 V
ff_cold                0.532 to 0.540 V
ss, -40 C, 1.14 V      0.365 to 0.374 V
ff, 125 C, 1.14 V      0.528 to 0.544 V
=====================  ===============

The amplitude is lowest at ss and low temperature and highest at ff, and the window of 0.35 to 0.55 V holds at every corner and crossing, with 15 mV to spare at the bottom (ss, -40 C, 1.14 V) and 6 mV at the top (ff, 125 C, 1.14 V). The step delta was trimmed for that balance (xra2 at 28.5 um). The oscillator takes 3.1 mA from vdd_vco at tt, against 2.7 mA before, because the set point at tt rose from 0.43 to 0.48 V.
