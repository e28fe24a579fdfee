Kit models missing when ngspice is run directly
===============================================

A scratch deck run directly with ngspice failed with "Unable to find definition
of model xr1:res_rppd", although the same deck ran under signoff.

The kit's resistor and MOS models are compiled Verilog-A (r3_cmc, psp103), which
ngspice loads only on an osdi command. The header copied from a signoff run
folder contains the .lib lines but not these commands.

A .spiceinit in the scratch folder now sets ngbehavior=hsa and ng_nomodcheck and
loads psp103.osdi, r3_cmc.osdi and mosvar.osdi from the kit's ngspice/osdi
folder. ngspice reads it from the working directory.
