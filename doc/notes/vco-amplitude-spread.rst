Tank amplitude spread over corners without regulation
=====================================================

With a plain tail mirror, the single-ended amplitude at band 0 and 0.20 V was 0.51 V at tt with 50 uA, 0.32 V at ss_hot with 42 uA and 0.63 V at ff_cold with 58 uA (oscillator transient, schematic, 50 fF load per side). The window of 0.35 to 0.55 V could not be met for any tail ratio, because the bias current, coil Q and mobility all move the amplitude in the same direction at each extreme corner. Raising the gate bias to push the pair into triode earlier compressed the top end by only a few percent.

An amplitude loop was added. Two small NMOS detectors, AC-coupled from the tank through a capacitive divider and biased from a diode replica, pull current from node x against a 40 uA PMOS source, and x drives a second tail device. Node x is held by 150 fF, which keeps the loop well below the envelope pole of the tank. The tail mirror from ibias stays in place and carries about half of the current.

The regulated amplitude follows the detector overdrive. It lands between 0.39 and 0.51 V over the three corners in the vco bench, the lowest at ss_hot and the highest at ff_cold. The second tail device was widened from 46 to 64 units when the larger band bank lowered the tank Q in band 0, which had brought that band down to 0.34 V at ss_hot.

The 40 uA reference was later replaced by a replica pair biased a fixed step above the detectors, because the bias block's current rises with temperature (doc/notes/vco-amplitude-temperature.rst).
