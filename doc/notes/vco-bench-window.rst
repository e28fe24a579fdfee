Frequency measure ran past the end of the transient
===================================================

The first run of the vco bench at tt (schematic) was voided because the measure t2 found nothing at two points: band 0 at 0 V and band 2 at 0.20 V. The measure counted 17 rising crossings after 2.8 ns in a transient that stopped at 5 ns, and near 7.5 GHz the sixteenth cycle ends after 5 ns.

The window now starts at 2.6 ns and spans 15 cycles, which fits down to about 6.7 GHz. A point that still fails keeps the sentinel value, is counted in failed_points, and forces fmin_ghz and fmax_ghz to failing values.
