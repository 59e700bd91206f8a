Trim shifter bench misread under trapezoidal integration
========================================================

The first run of benches/trim_shifter.sp at sf, -40 C read the code back as 23 after a flip from 42, and as 9 at 85 C, where 21 was expected. Every latch had flipped, and the switch channel currents summed to the right value, but the current in the ideal source on trim_up was 0.4 uA high and was still drifting 10 us after the edge.

The cause is the trapezoidal integrator, which rings in the branch current of an ideal voltage source that drives capacitance. With the maximum step limited to 50 ns the error grew, and trim_up read 0.47 uA against 3.15 uA.

Both DAC benches now use gear integration (.options method=gear), which reads 21 exactly.
