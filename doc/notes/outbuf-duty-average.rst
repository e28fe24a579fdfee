Duty cycle read from a time average is biased
=============================================

The outbuf bench first took the duty cycle as the time average of the vector
(v(outp) - v(outn)) gt 0 over two periods. It printed 50.103 % at tt, ss_hot
and ff_cold, although the schematic is symmetric.

The average of a 0/1 vector is computed by linear interpolation between time
points, and the window ends do not fall on time points, so the result carries a
fixed error that does not depend on the circuit. The zero crossings of the same
run give 50.000 %.

The bench now measures the rising and falling zero crossings of the differential
output. The edge times are preset to zero before the measures, so a failed
measure leaves a duty of zero instead of an old value.
