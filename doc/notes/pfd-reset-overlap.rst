PFD reset overlap and runt pulses
=================================

The minimum up and dn pulse width must stay between 60 ps (ff_cold) and 150 ps (ss_hot). On the bench cp (schematic), a NOR of the two y nodes followed by two delay inverters gave 112 ps at tt and 157 ps at ss_hot. In a PFD deck with the pump as load and the inverters removed, the pulse at the y node was 116 ps wide at tt, but the flip-flop output reached only about 0.94 V and the pulse never crossed mid-supply at up.

The output paths were the cause. The first inverter (1 um NMOS) drove the 12 um input of the output stage, so narrow pulses shrank by 45 ps at tt and 60 ps at ss_hot on the way to up. A sized-up output path (3 um and 1.5 um first stage, fanout near 3) passes the pulse with 10 to 25 ps loss, and a stronger y pull-down (4 um) gives a sharp falling edge.

The reset loop now has three stages (NOR, x pull-down, y pull-up) and the width is set by the weak 1.2 um NOR pull-up. The overlap is 99 ps at tt, 139 ps at ss_hot and 69 ps at ff_cold.
