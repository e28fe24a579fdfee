Drawn pump capacitor pins and metal area
========================================

The first GDS of pfdcp failed the kit's DRC deck in ``signoff run signoff/pfdcp.toml --only drc`` (output build/signoff/layout.pfdcp) with four violations each of M3.d and M4.d, the minimum Metal3 and Metal4 area of 0.144 um2. All eight were at the pins of the two cap_cmim devices (xcm and xcd). Each pin is a via stack from Metal5 (the bottom plate's tab, or the island under the TopMetal1 tab of the top plate) down to a Metal2 stub, and its Metal3 and Metal4 pieces were only the via landings, 0.2 by 0.29 um (0.058 um2). Every other via lands on a track or a stub long enough to meet the area rule.

The Metal3 and Metal4 landings in these stacks are now 0.4 by 0.4 um. The next run of the same command found no DRC violation.
