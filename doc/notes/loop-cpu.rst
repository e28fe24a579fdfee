loop: CPU time and the ss_hot probe
===================================

The first loop bench took 1834 s of CPU at tt on its own and 1920 s in CI (schematic), just over the 30 minutes a corner that the transistor loop may take. Its presets came from up to eight 5 ns probes and three 16 ns trims of the whole deck, 58 to 88 ns of open-loop transistor simulation before a 202 ns closed run. The whole deck costs about 5 s of CPU for every nanosecond at 50 steps an oscillator cycle. At ss_hot the first probe, read from 2.5 ns, saw 19 tank crossings where the bench required 20, so that corner was never run.

The bench now characterises once:

- the band and its f(vctrl) from 24 ns ramps of the oscillator alone over the window (about 1 s of CPU a nanosecond), band 4 first, then the end band on the side of the target and the band interpolated between them;
- the pump's up and down currents of every code from one DC deck, the filter from an AC run of lpf, vco and cp on vctrl, and the phase detector and pump's net charge at nine input skews;
- one 19 ns open-loop run of the whole deck, whose settled tank frequency (from 12 ns on, about 850 crossings) trims vctrl once and whose fb edges place the reference.

The closed run compares 45 reference cycles, from the third fb edge after the divider is released at 5 ns. With the four-bit pump the whole bench took 1247 s of CPU at tt, 1234 s at ss_hot and 1413 s at ff_cold (loop, schematic), of which the closed run took 1023, 1009 and 1135 s. A rerun on the later oscillator took 1374, 1417 and 1524 s, so ff_cold sits just over the 25-minute aim and every corner stays under the 30 minutes at which the two-run scheme would take over. ss_hot, whose oscillator now reaches 8 GHz in band 4, runs through with 850 tank crossings in the window that sets the trim.
