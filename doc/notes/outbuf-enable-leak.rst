Output buffer draws 125 uA with en low
======================================

With en low the outbuf bench (tt, schematic) measured 125 uA from vdd, and the
bias line vbn sat at 96 mV although its pull-down switch was on.

The divider switch was placed at the bottom of the reference divider, so vref
rose to vdd when the block was disabled. Both amplifier inputs were then high,
and current flowed from the PMOS diode through the two NMOS input devices into
vbn, which the pull-down held near ground.

The divider switch was moved to the top as a PMOS, so vref falls to vss with en
low and the reference input device is off. A small PMOS also pulls the mirror
node to vdd. The disabled current is now 1.3 to 2.0 uA over the three corners.
