Weak band switches at ss and low temperature
============================================

The bank's switch nodes sat at vsw, a diode at 5 uA near 0.45 V, so that the off junctions stayed reverse biased and did not move with vdd_vco. Bench vco at the slow, cold crossing (ss, 1.14 V, -40 C, schematic) read pushing_mhz_v = -2145.5, three times the -698 of tt, with kvco_min_mhz_v = 60.4 and the band plan about 150 MHz above ss_hot.

Test copies of the oscillator at that crossing (band 3 at 0.55 V, the bench's loads, schematic) ruled out the other supply paths. With the amplitude reference string fed from a fixed 1.14 V the pushing was -2316 MHz/V, with the pair gate bias fed from a fixed 1.14 V -2038 MHz/V, and with the padding channel at a sixth or a seventh of vdd_vco -2082 and -2049 MHz/V. At ss and -40 C the on switches have a threshold near 0.55 V and a gate at vdd_vco, so 1.14 V less 0.45 V left them 0.1 to 0.2 V of overdrive. Their resistance then set how much of the bank capacitance the tank saw, and it followed vdd_vco.

The bank's bias resistors now go to vs, the padding's channel bias at a fifth of vdd_vco, and the vsw diode and its current source are gone. An on switch now has about 0.9 V of gate drive at 1.14 V. In the same test copies the crossing's pushing fell to -482 MHz/V and band 3 at 0.55 V moved from 8.074 to 7.954 GHz, while tt changed from -698 to -660 MHz/V and 7.934 to 7.928 GHz. Bench vco at the crossing then read pushing_mhz_v = -476.5 and kvco_min_mhz_v = 54.9, with the band plan 7.509 to 8.503 GHz, and the ss drift between -40 and 125 C fell from -0.55 to +0.10 MHz/K. The off junctions now sit 0.23 to 0.25 V from vss and see the tank swing through the bank capacitors, so their trough reaches about -0.1 V at ff_cold, a forward bias too small to conduct.

The same change lowered the band plan at ss with bcs capacitors, 1.14 V and -40 C (a deck outside the configuration, which pairs ss with wcs), from 7.892 to 7.748 GHz at band 0 and 0.20 V, so range_low is met there too.
