Trim DAC reference narrower than a tail finger
==============================================

The first cut of ocarail_trim read nbias with a single w=2.5 l=2 device, a fortieth of the tail width, which fed 3 uA through a 1:1 PMOS mirror into the 21-unit diode. With the tail held at 120 uA, benches/trim_dac.sp on that netlist (schematic) gave a total DAC current of 8.62 uA at slow_cold and 9.75 uA at fast_cold, a spread of 13 % that does not follow the tail.

The cause is the kit's corner model. It scales the corner shift of the threshold by a factor that grows with the inverse of the width (1.08 at w=2.5 against 0.99 for the tail's 10 um fingers). The reference therefore moves by about 10 % more threshold than the tail at each process corner. In a characterization deck with both drains at 1 V, its current ratio to the tail ran from 0.93 at ss, -40 C to 1.02 at ff, where a w=10 device stayed between 0.99 and 1.01.

The reference is now one tail finger (w=10 l=2). With the four-to-one PMOS mirror of that fix, the total ran from 9.07 uA to 9.41 uA over the same corners (tail at 120 uA in w=100). The cost is 9 uA more from avdd and 20 um2 of gate on nbias instead of 5 um2.

In the amplifier the reach then came out at 12 mV at tt and 9.4 mV at slow_cold (trim_range bench, schematic), because the input pair runs at about 0.66 mS rather than the 0.45 mS assumed. The tail became w=120 l=2 (10 uA in the reference finger) and the PMOS mirror now halves instead of quartering, so the DAC carries 15 uA and the reach is 24 mV at tt and 19 mV at slow_cold.
