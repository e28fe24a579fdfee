Bench vco on the extracted core
===============================

On Magic's netlist of vco_core, bench vco took 571 to 585 s of CPU a corner (the first signoff run of signoff/vco.toml, on the layout of ba081a9), against 134 to 139 s on the schematic at tt (build/step1).

Cause
-----

The kit's PCells extract one transistor for each finger, so the core's 75 devices came out as 469, most of them the padding's 164 fingers, the varactors' 26 and the tail's 88.

Fix
---

`make build/extracted/vco_core.merged.spice` takes Magic's netlist (with the configuration's core_netlist set empty, into build/extracted/magic) and merges its parallel fingers with fumelo/netlist.py, as the command benches already do for pfdcp. Both configurations give that file as the cell's `extracted` netlist, which signoff matches against the schematic before it simulates it. The merged netlist holds 67 transistors and every capacitor of Magic's, and bench vco took 146 to 175 s a corner on it (build/vco_pre, build/vco_post1 and build/vco_post2 at the three corners, extracted), the spread being that of the shared machine.
