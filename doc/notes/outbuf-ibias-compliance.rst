Ideal bias source drives ibias to 9 V with en low
=================================================

In the disabled half of the outbuf bench (tt, schematic) an ideal 50 uA source
into ibias drove the node to 9.1 V.

With en low the diode's source switch opens, so the 50 uA has no path. A real
bias output is a PMOS mirror and would stop at vdd.

The bench now feeds ibias from a PMOS mirror stand-in on its own supply, so the
node rises only to vdd and the disabled figures are physical.
