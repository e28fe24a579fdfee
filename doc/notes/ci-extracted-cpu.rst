CI time with the extracted pfdcp
================================

Once the drawn pfdcp replaced the schematic pfd and cp in signoff/fumelo.toml, the whole `.ci/run` no longer finished within CI's 120 minutes. The run before the drawn cell took about 40 minutes of wall time and 229 CPU-minutes.

Cause
-----

Three costs came in together.

- The kit's PCells extract as one transistor per unit, so the drawn arrays give 726 transistors where the schematic has 209. Every deck that holds the extracted cell ran two to three times slower. The detector deck of bench model took 262 s of CPU against 116 s with the parallel units merged (tt, run base.model against merge.model, same figures to the last digit).
- Bench cp_offset, a plain deck, ran nine lock points of three transient runs each on the unmerged cell. Each run also began with an operating point in which gmin stepping failed on the TSPC divider's dynamic nodes before source stepping found it, about 17 s of CPU each. The bench reached two of its nine points in its 20 minutes at tt (run base.cpoff) and failed on the time-out.
- Bench pfdcp runs 66 lock points (ten samples at three corners and two lock voltages, and the nominal runs), and the fault pump_mirror runs the 60 of static_phase again. At 60 to 160 s of CPU each they added about 250 CPU-minutes.

Fix
---

The transistors of the netlist that signoff supplies are merged by fumelo/netlist.py before any command bench uses it: parallel kit transistors of one size become one device whose m is their count, and devices with every terminal on one net are dropped. The kit scales mismatch with m, as it does for the schematic's m. Benches model, relock, loop and pfdcp run on the merged netlist.

Bench cp_offset is now a command bench (benches/cp_offset.py) that runs the same deck on the merged netlist, one deck for each pump code in parallel, and takes the largest offset of the nine points. The deck turns gmin stepping off, so that each operating point takes about 2 s. At tt, code 0 and 0.30 V the offset moved by 0.0025 ps against the deck with gmin stepping (hand runs on the merged netlist), and the merged netlist gave -3.44524 ps against -3.44519 ps unmerged. The whole bench took 1017 s of CPU and about 6.5 minutes of wall time at tt with pump_offset at 4.95 ps (run merge.cpoff, extracted). A larger step limit was tried and dropped: 20 ps moved the same point by 2.5 ps.

The CPU time of bench pfdcp is the subject of the note on that bench.
