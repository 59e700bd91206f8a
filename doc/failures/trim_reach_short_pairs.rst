Trim reach short after the pairs were shortened
===============================================

Shortening the input pairs to l=1 raised their gm, and the trim reach fell with it, since the reach is the DAC current over the pairs' gm. The trim_range bench (schematic) gave 13.65 mV at slow_cold and 13.54 mV at fast_cold against the 15 mV of the specification.

The unit gate line of the DAC now runs its 5 uA into 16 diode units instead of 21, so each unit carries 0.31 uA and the 63 switched units about 19.7 uA, 1/6 of the tail. The same bench then gave 17.95 mV at slow_cold, 17.80 mV at fast_cold and 22.18 mV at tt.
