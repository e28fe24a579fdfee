model: oscillator curves without the top level's tank wiring
============================================================

The first oscillator decks of the model and loop benches (oscillator with the bias block, the CML divider and the output buffer as loads) ran 55 MHz above the same oscillator inside the whole loop deck. At tt, band 4 and vctrl 0.37 V, the lone oscillator settled at 8.008 GHz and the open loop at 7.953 GHz (schematic, both read after 12 ns).

The top level adds a 9 fF wire load (cw_tankp, cw_tankn) on each tank node, about 1.4% of the tank capacitance, which accounts for the 0.7% in frequency. The oscillator decks now take these loads from analog/fumelo.sp, so that a change of the wiring estimate reaches every bench. With them the model bench's ramp lies within 0.17, 0.30 and 0.12 MHz of a separate point run at the calibrated lock point at tt, ss_hot and ff_cold (model, schematic, ramp_check_mhz), and the loop bench's window ramp put 8.000 GHz at 0.6709 V at tt, where the open loop then ran at 8.0008 GHz (loop, tt, schematic).
