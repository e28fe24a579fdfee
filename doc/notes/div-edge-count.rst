Divider bench: edge counts off by 4e-16
=======================================

With the set stages in the feedback chain, bench div gave fmax_ghz 9 at ss_hot (run div_set_ss_hot, schematic), and a hand run of the same deck at 9.5 GHz showed the chain dividing by 32 with every edge in place. The bench counts the fb edges after the release as the mean of an edge vector times its length less one. At 9.5 GHz that product came to 3 less 4.4e-16, so the test for three edges failed and the grid stopped there.

The counts are now compared half an edge below the whole number they must reach (two rising and three falling edges), so rounding in the mean cannot drop an edge.

Before this, the chain with set stages read 9 GHz at every corner, and in run ci7 the chain with every stage cleared in reset read 9, 10 and 10 GHz (tt, ss_hot, ff_cold, schematic). With the half-edge comparison it reads 12 GHz, the top of the bench's grid, at all three corners (run ci9).
