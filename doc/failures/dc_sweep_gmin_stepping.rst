DC sweeps that paid gmin stepping at every point
================================================

The models configuration took 25 of the 32 minutes of CI on 8 cores, and most of it went to the offset_cm bench and the 40 mismatch samples of its spread row. On the extracted core at tt, the bench's dc sweep of 151 points took 154 s of ngspice on one thread, and the log showed gmin stepping at every point. The closed-loop deck of the model bench paid the same for its 61-point sweep of the input.

Under the kit's hsa mode, ngspice 45 starts each point of a dc sweep from the junction guess instead of the previous point. From that guess this circuit never converges by Newton alone, so every point runs gmin stepping.

Two remedies were run on offset_cm at tt on the extracted core, one after the other on one thread, on a quiet machine and on the circuits of commit 9b62c93. The first is an idle XSPICE bridge on a node of its own (``aidle [0] [idle] idle_bridge`` with an adc_bridge model) with reltol at 1e-4, which puts the sweep on ngspice's event-driven path, where each point starts from the previous one. The second replaces the sweep with a transient in which the input ramps at 1 V/s, read at the same 20 mV steps.

.. list-table::
   :header-rows: 1

   * - Deck
     - signoff sim, wall
     - ngspice run
     - change_mv
   * - dc sweep
     - 159.4 s
     - 154 s
     - 0.0405818 mV
   * - dc sweep with the idle bridge and reltol 1e-4
     - 12.2 s
     - 7 s (5.8 s best of three)
     - 0.0405936 mV
   * - input ramp at 1 V/s
     - 13.0 s
     - 8 s (6.2 s best of three)
     - 0.0405891 mV

The ramp is kept, because it depends on no particular code path of ngspice and needs no tighter tolerance. Its hazard is the loop's tracking lag, which is the ramp rate over the unity-gain frequency. The first point is an operating point and has no lag, so a lag reads as an offset change. Runs of the same deck at higher rates (tt, extracted core) show the lag growing with the rate:

.. list-table::
   :header-rows: 1

   * - Ramp rate
     - Median offset error against the dc sweep
     - change_mv
   * - 1 V/s
     - -0.004 uV
     - 0.0405891 mV
   * - 10 V/s
     - -0.041 uV
     - 0.0405843 mV
   * - 100 V/s
     - -0.41 uV
     - 0.0405365 mV
   * - 1 kV/s
     - -4.08 uV
     - 0.0415244 mV

The transient's time step is held to a tenth of the 20 mV grid. With a whole grid step, the interpolated points near the handover were up to 0.17 uV off the dc sweep, and with a tenth they are within 0.010 uV at tt. The ramp runs at the default reltol, since 1e-4 moved none of its points by more than 0.0001 uV.

Before and after, from ``signoff sim`` on the extracted core (samples 1 and 2 are the first two mismatch samples at tt):

.. list-table::
   :header-rows: 1

   * - Run
     - dc sweep
     - Ramp
     - Difference
     - Largest difference of a point
   * - tt
     - 0.0405818 mV
     - 0.0405891 mV
     - 0.007 uV
     - 0.010 uV
   * - slow_cold
     - 0.0549134 mV
     - 0.0549137 mV
     - 0.000 uV
     - 0.013 uV
   * - slow_hot
     - 0.0504126 mV
     - 0.0504181 mV
     - 0.006 uV
     - 0.010 uV
   * - fast_cold
     - 0.0473163 mV
     - 0.0473194 mV
     - 0.003 uV
     - 0.012 uV
   * - fast_hot
     - 0.0662157 mV
     - 0.0662174 mV
     - 0.002 uV
     - 0.009 uV
   * - tt, sample 1
     - 0.445912 mV
     - 0.445914 mV
     - 0.002 uV
     - 0.018 uV
   * - tt, sample 2
     - 1.36494 mV
     - 1.36494 mV
     - below 0.01 uV
     - 0.046 uV

The model bench's closed-loop deck now ramps its input in the same way, at 1 V/s, read at 50 mV steps. At tt on the extracted core its deck took 14 s instead of 69 s and the whole bench 190 s instead of 250 s, with other runs sharing the machine. Every figure that the bench prints was unchanged, and its offset curve moved by at most 0.053 uV. Its two slewing decks, which swept the output over 25 points with the output gates held, now ramp the output at 1 V/s in the same way. On the extracted core with the current limiter, at tt, the whole bench then took 159 s against 188 s with the output sweep, on a machine shared with one other run. Every printed figure was unchanged, and the slewing current moved by at most 0.09 % (72 nA at 0.4 V, where it rises most steeply).

Operating points (op, ac, noise and the start of a transient) still need gmin stepping. ``.option noopiter`` skips the Newton iterations that fail before it. It was tried at tt on the extracted core, with and without, on a quiet machine. The times are the ngspice wall time of one run unless the table says otherwise.

.. list-table::
   :header-rows: 1

   * - Bench
     - Without
     - With
     - Printed figures
     - Kept
   * - loop
     - 121.3 s
     - 104.9 s
     - 32 of 883 moved in the last printed digit (pm_deg 72.9262 to 72.9263 at one common mode)
     - no
   * - iq
     - 15.7 s
     - 13.4 s
     - dvdd_current moved from -2.093333e-11 to -2.093336e-11
     - no
   * - noise
     - 1,918 iterations, 1.62 s of analysis (best of three)
     - 1,670 iterations, 1.37 s of analysis
     - en_nv unchanged (16.5556)
     - yes
   * - trim (three operating points of the tester's deck in batch, and two samples through ``signoff sim`` for the figures)
     - 3.24 s (best of three)
     - 2.74 s
     - every figure unchanged on samples 1 and 2 at 25 C
     - yes

The noise bench's curve for the datasheet moves by at most 5e-10 of its value. The loop and iq benches keep the full Newton start, since the option moves figures that they print.
