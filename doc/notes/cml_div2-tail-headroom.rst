cml_div2: no headroom for a tail source under the clock pair
============================================================

The first cml_div2 had an NMOS tail source, a clock pair and the latch pairs stacked under
500 ohm rppd loads, with the clock pair gates biased 0.25 V above the mirror gate. In a
chain run (tt, schematic, 8 GHz) the tail sat at 0.1 V in triode, the latch outputs swung
less than 0.15 V, and the converter behind it never toggled.

The lv NMOS needs about 0.75 V of gate drive for 0.5 mA in an 8 um device, and more with
0.4 V of source-to-bulk bias, so four levels do not fit in 1.14 V. The clock devices are
now the tails themselves. They are ac-coupled from the tank through cap_cmim and biased
from the ibias mirror through 21 kohm rppd, so the stack is load, latch pair and clocked
tail. The tails conduct in class AB, so the average current rises with the tank swing.

A perfectly symmetric latch pair also stays at its balance point in a noiseless transient
run and never divides. The bench kicks it with an .ic on the divider outputs.

The .ic also leaves a step on the cml_div2 outputs at the start of the run, because the
outputs settle to a common mode near 0.83 V at ss_hot instead of 1.0 V. Every stage behind
the divider must recover from this step within about 1 ns for the div bench to see three fb
edges in its window.
