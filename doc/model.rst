Buffer model
============

The model in ocarail/model.py describes the buffer in unity gain. Its open loop is a leaky integrator followed by the high-frequency part of the measured loop gain, and the integrator's drive saturates at the current that the summing stage can deliver into the Miller capacitance:

.. code-block:: text

   dx/dt = -p1 x + SR tanh(wu vd / SR)      vd = vin - vout + vos(vout) + trim(code)
   vout  = G(s) x                           G(0) = 1

Here wu is 2 pi times the gain-bandwidth product and p1 = wu / A0. The slew rate SR is taken from the table of the edge that vd asks for, at the present output level, so the rising and falling edges slew at their own rates.

Every parameter comes from a block run at the same corner, on the netlist that the sign-off simulates (the extracted core with the schematic trim DAC). The model bench benches/model.py makes these runs in its own folder, writes the parameters to parameters.json there, and never fits a parameter to the step that it is compared with.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Parameter
     - Block run
     - Use in the model
   * - A0, GBW, G(s)
     - open-loop AC with the loop broken at inn, as in the loop bench, at every common mode from 0.3 V to VDD - 0.3 V in 0.1 V steps
     - A0 and GBW are interpolated over the output level. G(s) is fitted above 1 MHz with its zeros and poles (the nulling zero, p2 and the folding and mirror poles), at the lowest order that keeps the closed-loop response within 2 % of the measured one.
   * - Slewing current
     - output gates held at their settled voltages, inp at the end of the edge, out and inn together at each level from 0.3 V to 2.7 V: DC current into the held gates
     - SR = I / C on each edge, at levels where the input is overdriven by at least 0.3 V
   * - Slewing capacitance
     - the same set-up, AC at 1 MHz on out and inn together
     - includes the Miller capacitors, the output devices' gate-drain capacitance and the tail node that follows the output
   * - Dynamic excess current
     - the same set-up with the input step applied and the output driven along the path that I / C gives
     - added to the slewing current against the time from the edge
   * - vos(cm)
     - unity gain, input ramped at 1 V/s over 0.15 V to VDD - 0.15 V and read in 50 mV steps
     - closed-loop offset, referred to the input through the finite gain
   * - Trim steps
     - unity gain at mid-supply, code 32 and each bit turned over from it
     - offset of any code as the sum of its bit steps
   * - Input noise
     - .noise at mid-supply, 1 kHz to 100 MHz
     - input noise density, interpolated in log-log
   * - Wake-up delay
     - enable raised at 0.5 us with inp at mid-supply and code 32: time from enable at half of dvdd to en_out at half of avdd
     - out is held at mid-supply for this time, then the loop takes over

The dynamic excess carries what a static operating point cannot. When the input steps up, the NMOS tail's drain jumps by about 1.1 V and the tail carries about 30 uA more for some tens of nanoseconds (157 uA against 126 uA at tt in a schematic run with the tail current saved). The idle PMOS pair's tail node follows the falling output while its pair is off (0.42 V at tt in a schematic run with the node saved), and it must be charged again at the handover before the PMOS pair conducts, so the falling edge pauses near 1 V. A first cut without the excess missed the rising edge by 22 % at tt (doc/failures/model_static_slew.rst).

Agreement
---------

The model bench runs the settle bench's step (0.3 V to 2.7 V and back, 1 ns edges through 50 Ohm) on the transistors at the corner's supply, and the same step through the model, one edge a run with G(s) at the level where the edge ends. The 0.1 % settling time is measured against the band of 2.4 mV around the mean of the last 100 ns of each plateau, as in the settle bench. settle_error_pct is the difference in percent of the transistors' time, for each edge, and the model_settle row holds it within 15 % at every corner.

.. list-table:: Model bench on the extracted core, in the sign-off run of .ci/run in a fresh clone of 4cd3511
   :header-rows: 1

   * - Corner
     - Rising edge, transistors / model
     - Falling edge, transistors / model
     - Error, rising / falling
     - THD at 100 kHz, 2 Vpp
   * - tt
     - 64.3 ns / 59.4 ns
     - 107.8 ns / 110.4 ns
     - 7.7 % / 2.4 %
     - -84.0 dBc
   * - slow_cold
     - 71.3 ns / 65.9 ns
     - 118.0 ns / 129.0 ns
     - 7.6 % / 9.3 %
     - -76.5 dBc
   * - slow_hot
     - 77.9 ns / 72.1 ns
     - 126.8 ns / 123.9 ns
     - 7.5 % / 2.3 %
     - -80.9 dBc
   * - fast_cold
     - 52.3 ns / 48.0 ns
     - 103.5 ns / 97.3 ns
     - 8.2 % / 6.0 %
     - -84.9 dBc
   * - fast_hot
     - 56.5 ns / 51.4 ns
     - 106.2 ns / 95.7 ns
     - 8.9 % / 9.9 %
     - -81.7 dBc

The model settles the rising edge 4 ns to 6 ns early at every corner. On the falling edge at tt and at the fast corners it reaches the handover pause near 0.7 V instead of 1.0 V, because the excess is tabulated against the time from the edge and the model runs ahead of the quasi-static path in the first 50 ns. Its 20 % to 80 % fall slew therefore reads 28.4 V/us to 34.4 V/us there against the transistors' 20.5 V/us to 22.1 V/us, although the settling times agree within 10 %. At the slow corners both fall slews agree within 4 %. THD comes from the model alone, through the offset's curve over the common mode and the change of gain and bandwidth with the output level. It is a stretch row, so it is printed and gates nothing.

Wake-up
-------

When enable rises, the enable shifter releases the bias lines first and the output stage (en_ab and en_out) only once the bias is ready. Until then out is high impedance and the load holds it at mid-supply. The model's wake-up is the wake-up delay followed by the model's own large-signal response from out held at mid-supply to the input level, with G(s) taken at the input level. Its wake time ends when out is within 1 mV of the model's settled output for that input and code. The dynamic excess is left out, because the input has been at its level all through the bias start and no input edge comes before the release.

The delay is taken from en_out rather than from out. With inp at mid-supply out has nowhere to go, and en_out is the last line that the shifter releases (en_ab crosses 3.5 ns before it at tt) and switches within a few nanoseconds, so the delay needs no band on a waveform. It hardly depends on the input. In schematic runs at tt with code 0 it was 417.5 ns with inp at mid-supply, 425.0 ns at 0.3 V and 417.9 ns at 3.0 V.

The model bench runs the wake bench's four cases again on the transistors in a deck of its own. Enable rises at 0.5 us through 50 Ohm with a 1 ns edge, inp is held at 0.3 V or at VDD - 0.3 V, the code is 0 or 63, and the wake time runs from enable at half of dvdd to out within 1 mV of its mean over 2 us to 2.5 us. No row reads the figures that it prints.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Meaning
   * - wake_delay_us
     - the model's wake-up delay
   * - wake_<side>_code<code>_transistor_us, wake_<side>_code<code>_model_us
     - wake time of the transistors and of the model, side low (inp at 0.3 V) or high (inp at VDD - 0.3 V), code 0 or 63
   * - wake_error_pct
     - difference between the two wake times in percent of the transistors' time, for each case in the order low and high at code 0, then at code 63

.. list-table:: Wake time in ns, transistors / model and the error, model bench in the CI run of commit 2b32c4c (extracted core)
   :header-rows: 1

   * - Corner
     - Delay
     - 0.3 V, code 0
     - VDD - 0.3 V, code 0
     - 0.3 V, code 63
     - VDD - 0.3 V, code 63
   * - tt
     - 454.1
     - 576.7 / 531.3, 7.9 %
     - 578.5 / 504.7, 12.8 %
     - 573.1 / 529.4, 7.6 %
     - 621.0 / 506.1, 18.5 %
   * - slow_cold
     - 438.8
     - 541.2 / 509.9, 5.8 %
     - 547.2 / 488.8, 10.7 %
     - 530.2 / 508.3, 4.1 %
     - 571.1 / 490.0, 14.2 %
   * - slow_hot
     - 462.7
     - 640.5 / 535.9, 16.3 %
     - 634.9 / 518.6, 18.3 %
     - 645.4 / 533.4, 17.4 %
     - 695.7 / 520.4, 25.2 %
   * - fast_cold
     - 437.2
     - 509.6 / 509.1, 0.1 %
     - 533.9 / 483.2, 9.5 %
     - 502.2 / 507.8, 1.1 %
     - 539.4 / 484.1, 10.3 %
   * - fast_hot
     - 455.3
     - 607.7 / 528.2, 13.1 %
     - 606.9 / 503.0, 17.1 %
     - 610.9 / 526.1, 13.9 %
     - 661.9 / 504.5, 23.8 %

The transistor times are the wake bench's figures of the same run at every corner.

The model wakes up to 175 ns early (slow_hot), for two reasons that lie outside it. The trim DAC's unit gate line (ngate in ocarail_trim) is still settling when the output stage is released, 37 mV above its final level 60 ns after the release and falling with a time constant of about 56 ns at code 0 (schematic runs at tt with inp at mid-supply and the nodes saved). The DAC's current overshoots with it and so does the trim offset, which codes 0 and 63 move by about 23 mV. With inp at mid-supply out therefore comes within 1 mV 144 ns and 168 ns after the release at codes 0 and 63, against 68 ns at code 32. The output devices' gates and the Miller capacitors' inner nodes also start from the rails, and in the same runs out first dips by 380 mV to 480 mV, reaching its lowest about 20 ns after the release. With inp at VDD - 0.3 V out has to make up this dip before it rises, and those cases show the larger errors. The wake-up added about 20 s a corner to the bench on the schematic, of which the four-case deck took 16 s, before its runs were shortened to 2.5 us.
