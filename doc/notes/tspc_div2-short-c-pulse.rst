tspc_div2: short output pulse at ss_hot
=======================================

In the div bench at ss_hot (schematic), the converter output stayed at a clean 2.00 input
periods up to 10 GHz input in a long run at a fixed frequency. The first tspc_div2 behind it
alternated between 3.92 and 4.08 input periods at 9 GHz and lost edges at 10 GHz. With a
clean rail-to-rail clock at ss_hot the cell itself divided up to 5.5 GHz, but the second cell
behind it failed from 5.25 GHz. Its clock (q of the first cell) was high 77% of the time and
its low level stopped at 0.28 V.

The output node c rises two gate delays after the clock edge (b discharges, then xm7 pulls c
up) and falls one gate delay after the next edge (xm8 and xm9). At ss_hot the rise path took
about 100 ps of a 210 ps clock period, so c was high for little more than a quarter of the
output period and q had a short low pulse. Widening the evaluate devices did not help, because the
fast fall of a (through xm3) cut the discharge of b short as soon as c started to rise.

xm3 was reduced from 0.5 to 0.3 um and xm8 and xm9 from 1 to 0.8 um. The cell then divides a
5.5 GHz clean clock at ss_hot, at ss with -40 C and at ff with 1.14 V and 125 C, and 7 GHz at
tt and ff_cold, and still divides 250 MHz at every corner. Clock-to-q delay at ss_hot is
about 116 ps (92 ps before). Pull-down widths of 0.55 to 0.8 um all reach 5.5 GHz with xm3 at
0.3 um. With xm3 at 0.5 um the result depended on the width in steps of 0.1 um, so xm3 must
not be widened again.
