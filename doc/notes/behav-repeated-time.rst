Repeated time points in wrdata output
=====================================

The first behavioural loop run (benches/loop_behav.sp, run directly by ngspice, no corner) could not be measured. The reader stopped at line 11163 of loop_behav.txt because the time column did not increase: the same time point was written five times with identical values.

XSPICE evaluates the analog circuit again at each event iteration of the digital models, and every accepted iteration is stored as a row, so a deck with adc_bridge or dac_bridge produces repeated time points at the PFD edges.

The reader in fumelo/measure.py now merges repeated time points and keeps the last sample. A time column that goes backwards is still rejected.
