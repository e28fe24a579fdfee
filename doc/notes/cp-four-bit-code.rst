Pump code error at low settings
===============================

The pump code icp[3:0] sets both ends of the mirror from ib_cp. Each bit adds output units to the down sinks, the up sources and their half-scale replicas, a further group is added when icp2 and icp3 are both set, and icp0 to icp3 also switch 1, 2, 1 and 3 of the 16 reference units off the ibias diode. A purely binary set of output units cannot follow the geometric steps of 150 uA x 5^(code/15) closer than 9%, while the ratio of output to reference units follows it within 1.3%.

The first count set (48 base units, 2, 4, 22 and 44 for icp0 to icp3, 16 for icp2 with icp3) came from the unit ratios alone. Bench cp (tt, schematic) read 167.4 uA at code 0 against 150 uA, and the error fell from 11.5% at code 0 to 3.4% at code 15. At code 0 each reference unit carries 3.2 uA, so ibias sits at 0.28 V in weak inversion, while the sinks work with ns near 0.48 V. A plain 16 to 48 unit mirror fed with 50 uA gave 163 uA with its output at 0.48 V and 150 uA at 0.28 V (same corner), so the drain voltage alone accounts for the error. At code 15 the reference runs 5.7 uA a unit and ns falls to 0.33 V, and the error vanishes.

The output counts were refitted to the ratio read at each code, to 44 base units, 2, 4, 20 and 42 for icp0 to icp3 and 18 for icp2 with icp3. Bench cp then reads the table below (schematic, vctrl 0.55 V, mean of up and down). The tt column includes the bias block's 51.3 uA against the nominal 50 uA.

====  ======  =====  ==========  ======  =======
code  target  tt     tt error    ss_hot  ff_cold
====  ======  =====  ==========  ======  =======
0     150     153.7  +2.4        156.5   147.3
1     167     170.4  +2.0        173.1   163.4
2     186     189.3  +1.8        191.9   181.6
3     207     210.9  +1.9        213.5   202.5
4     230     235.0  +2.0        237.4   225.9
5     256     258.0  +0.6        260.3   248.1
6     286     284.4  -0.4        286.6   273.6
7     318     314.9  -0.9        316.9   303.1
8     354     356.9  +0.8        358.6   343.9
9     394     392.7  -0.3        394.3   378.6
10    439     434.8  -0.9        436.1   419.2
11    488     484.8  -0.7        485.8   467.5
12    544     545.6  +0.4        545.8   527.1
13    605     599.9  -0.9        599.6   579.7
14    674     664.6  -1.4        663.5   642.2
15    750     742.9  -1.0        740.6   717.8
====  ======  =====  ==========  ======  =======

Currents are in uA and the error in percent. The worst up-to-down mismatch over out 0.25 to 0.85 V is 0.07% at tt, 1.15% at ss_hot (code 15 at out 0.85 V, where the up source has the least headroom) and 0.07% at ff_cold.

With the kit's mismatch models (ten fixed-seed samples at tt, schematic, a DC probe of the bias block and the pump alone) the up-to-down difference has a sigma of 0.50% at code 0 with out at 0.30, 0.55 and 0.85 V, and 0.21% at code 15 with out at 0.55 V. The probe is not part of the project's benches, and the static phase error under mismatch waits for bench pfdcp.
