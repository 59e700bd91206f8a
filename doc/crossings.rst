Crossings
=========

The five sign-off corners pair each process with one supply, one temperature and one corner of the passives. The crossings are the other combinations that the specification's ranges allow and that load a block hardest: slow devices with low passives, fast devices hot at the low supply, fast devices with high passives, and the skewed processes in the cold. Each block's shortest bench is run once at each crossing on the extracted core and the trim DAC's schematic, without mismatch and outside CI. The level shifters of the trim DAC have a crossing run of their own (`make trim-shifter`, described in the trim DAC document).

=================  =======  ==========  ===========  =============  ==========
Crossing           Process  avdd (V)    Temperature  Res and cap    dvdd (V)
=================  =======  ==========  ===========  =============  ==========
ss_m40_3v0_low     ss       3.0         -40 C        low            1.62
ss_85_3v0_low      ss       3.0         85 C         low            1.62
ff_m40_3v6_high    ff       3.6         -40 C        high           1.98
ff_85_3v6_high     ff       3.6         85 C         high           1.98
ff_85_3v0_low      ff       3.0         85 C         low            1.62
ff_m40_3v0_low     ff       3.0         -40 C        low            1.62
sf_m40_3v0         sf       3.0         -40 C        typical        1.62
sf_m40_3v6         sf       3.6         -40 C        typical        1.98
fs_m40_3v0         fs       3.0         -40 C        typical        1.62
fs_m40_3v6         fs       3.6         -40 C        typical        1.98
fs_85_3v6          fs       3.6         85 C         typical        1.98
=================  =======  ==========  ===========  =============  ==========

Running
-------

crossings/ocarail.toml includes signoff/ocarail.toml, so it has the same benches, rows and limits, and adds the crossings as corners. It is kept out of signoff/ because CI runs every configuration there. `make crossings` runs `signoff sim crossings/ocarail.toml BENCH --corner CROSSING --samples 0` for the loop, settle, offset_cm, trim_range, buffer, iq, short, power_down, entry and wake benches at every crossing, three at a time (`make crossings CROSSING_JOBS=6` runs six), with one run folder each under build/crossings/CROSSING/BENCH/. It then prints what signoff printed for each run. A missed row is kept as a result, and a run that gives no figure stops the target. A run is repeated only when a circuit, a bench, the drawn core or the configuration has changed.

Each row is judged at every crossing, in place of its own corners. The settle row is set at 3.0 V, so settle runs at 3.0 V at the 3.6 V crossings too. The iq row is set at tt and 3.3 V only, so its figures at the crossings are given for reference.

Results
-------

The figures below come from one run of `make crossings CROSSING_JOBS=6` at commit 8e96087, with the power-down holds drawn into the core. The core is the extracted layout (build/layout/ocarail_core.gds, capacitance only), with the current limiter, the output stage's metal for a short and the power-down holds, and the trim DAC with the enable stage is its schematic. They are the worst over the common mode, over both edges or over the cases of a bench, and they will change with the circuits. The smaller output current is the lower of the drain currents of the two output devices with the load, at the common mode where it is lowest. The run took 14 min 27 s.

Every row was met at every crossing but pd_leakage, which is set at tt only and whose figures at the hot crossings are given for reference, as the architecture asks of the output leakage at fast_hot (15.2 nA at ff_85_3v0_low and 18.3 nA at ff_85_3v6_high against the 10 nA that holds at tt). The lowest phase margin is 65.0 deg (ss_m40_3v0_low), against the 55 deg of the pm row, and the lowest gain margin is 10.1 dB (ff_m40_3v6_high), which no row judges; the run before the holds gave 65.1 deg and 10.2 dB. The lowest unity-gain bandwidth is 24.8 MHz (ff_85_3v6_high). The short draws at most 16.0 mA (sf_m40_3v0, out to avss) against the 20 mA of the short_circuit row, a wake-up into a short peaks at 19.7 mA at most (ss_m40_3v0_low), and out recovers within 0.167 us (ff_m40_3v6_high). The wake-up takes at most 0.694 us (ss_85_3v0_low), the entry into power-down moves out by at most 2.55 mV beyond its span (ff_m40_3v6_high), and the supply current in power-down is at most 9.5 nA, or 43 nA with dvdd absent (ff_85_3v6_high). The supply current over the common mode reaches 1.65 mA at ff_85_3v6_high, above the 1.6 mA of the iq row, which is taken at mid-supply only.

An earlier run on the extracted core before the power-down holds (commit f8db258) met every row with a lowest phase margin of 65.1 deg, a lowest gain margin of 10.2 dB and a lowest unity-gain bandwidth of 24.9 MHz, and one without the current limiter (commit cd7bca3) gave 65.2 deg, 10.2 dB and 25.0 MHz. Before the core was drawn, the same run on the schematic with junction areas and estimated wire loads (commit cbf52e1, output replicas still at 1/54) also met every row, with a lowest phase margin of 65.8 deg (ss_m40_3v0_low), a lowest gain margin of 10.2 dB (ff_m40_3v6_high) and a lowest unity-gain bandwidth of 25.6 MHz (ff_85_3v6_high). Those are the figures that the schematic had to hold, at least 60 deg and 10 dB, before drawing.

===============  ==========  =====================================================================================================  =========
Crossing         Bench       Figures                                                                                                Netlist
===============  ==========  =====================================================================================================  =========
ss_m40_3v0_low   loop        ugb 46.3 MHz, pm 65.0 deg, gain margin 11.1 dB, gain span 100.2 dB, smaller output current 443 uA      extracted
ss_m40_3v0_low   settle      settle 104 ns, slew 47.5 V/us rising, 21.6 V/us falling                                                extracted
ss_m40_3v0_low   offset_cm   change 0.055 mV                                                                                        extracted
ss_m40_3v0_low   trim_range  reach 18.0 mV                                                                                          extracted
ss_m40_3v0_low   buffer      error 0.297 mV, start-up 0.199 us                                                                      extracted
ss_m40_3v0_low   iq          iq 1.15 mA at mid-supply, 1.36 mA over the common mode                                                 extracted
ss_m40_3v0_low   short       short 15.6 mA into avss, 13.6 mA from avdd, 15.6 mA after a wake-up (peak 19.7 mA), recovery 0.110 us  extracted
ss_m40_3v0_low   power_down  0.5 nA in power-down, 29.9 nA with dvdd absent, leakage 0.17 nA                                        extracted
ss_m40_3v0_low   entry       excursion 1.18 mV, output devices 0.0001 nA after 200 ns                                               extracted
ss_m40_3v0_low   wake        wake-up 0.570 us                                                                                       extracted
ss_85_3v0_low    loop        ugb 29.6 MHz, pm 65.9 deg, gain margin 12.1 dB, gain span 90.8 dB, smaller output current 537 uA       extracted
ss_85_3v0_low    settle      settle 112 ns, slew 45.6 V/us rising, 21.9 V/us falling                                                extracted
ss_85_3v0_low    offset_cm   change 0.050 mV                                                                                        extracted
ss_85_3v0_low    trim_range  reach 26.3 mV                                                                                          extracted
ss_85_3v0_low    buffer      error 0.385 mV, start-up 0.199 us                                                                      extracted
ss_85_3v0_low    iq          iq 1.23 mA at mid-supply, 1.47 mA over the common mode                                                 extracted
ss_85_3v0_low    short       short 15.2 mA into avss, 13.1 mA from avdd, 15.2 mA after a wake-up (peak 18.1 mA), recovery 0.115 us  extracted
ss_85_3v0_low    power_down  1.8 nA in power-down, 20.6 nA with dvdd absent, leakage 3.05 nA                                        extracted
ss_85_3v0_low    entry       excursion 0.37 mV, output devices 2 nA after 200 ns                                                    extracted
ss_85_3v0_low    wake        wake-up 0.694 us                                                                                       extracted
ff_m40_3v6_high  loop        ugb 40.7 MHz, pm 79.5 deg, gain margin 10.1 dB, gain span 97.6 dB, smaller output current 578 uA       extracted
ff_m40_3v6_high  settle      settle 129 ns, slew 36.5 V/us rising, 18.9 V/us falling                                                extracted
ff_m40_3v6_high  offset_cm   change 0.047 mV                                                                                        extracted
ff_m40_3v6_high  trim_range  reach 17.7 mV                                                                                          extracted
ff_m40_3v6_high  buffer      error 0.284 mV, start-up 0.199 us                                                                      extracted
ff_m40_3v6_high  iq          iq 1.35 mA at mid-supply, 1.55 mA over the common mode                                                 extracted
ff_m40_3v6_high  short       short 14.4 mA into avss, 11.9 mA from avdd, 14.4 mA after a wake-up (peak 18.2 mA), recovery 0.167 us  extracted
ff_m40_3v6_high  power_down  0.7 nA in power-down, 23.4 nA with dvdd absent, leakage 0.20 nA                                        extracted
ff_m40_3v6_high  entry       excursion 2.55 mV, output devices 0.0012 nA after 200 ns                                               extracted
ff_m40_3v6_high  wake        wake-up 0.552 us                                                                                       extracted
ff_85_3v6_high   loop        ugb 24.8 MHz, pm 77.7 deg, gain margin 12.6 dB, gain span 86.5 dB, smaller output current 664 uA       extracted
ff_85_3v6_high   settle      settle 134 ns, slew 35.5 V/us rising, 19.0 V/us falling                                                extracted
ff_85_3v6_high   offset_cm   change 0.068 mV                                                                                        extracted
ff_85_3v6_high   trim_range  reach 26.0 mV                                                                                          extracted
ff_85_3v6_high   buffer      error 0.362 mV, start-up 0.199 us                                                                      extracted
ff_85_3v6_high   iq          iq 1.42 mA at mid-supply, 1.65 mA over the common mode                                                 extracted
ff_85_3v6_high   short       short 14.1 mA into avss, 11.3 mA from avdd, 14.1 mA after a wake-up (peak 16.4 mA), recovery 0.160 us  extracted
ff_85_3v6_high   power_down  9.5 nA in power-down, 43.0 nA with dvdd absent, leakage 18.29 nA                                       extracted
ff_85_3v6_high   entry       excursion 0.57 mV, output devices 11 nA after 200 ns                                                   extracted
ff_85_3v6_high   wake        wake-up 0.664 us                                                                                       extracted
ff_85_3v0_low    loop        ugb 30.2 MHz, pm 67.4 deg, gain margin 12.2 dB, gain span 86.1 dB, smaller output current 561 uA       extracted
ff_85_3v0_low    settle      settle 113 ns, slew 45.7 V/us rising, 21.6 V/us falling                                                extracted
ff_85_3v0_low    offset_cm   change 0.054 mV                                                                                        extracted
ff_85_3v0_low    trim_range  reach 26.0 mV                                                                                          extracted
ff_85_3v0_low    buffer      error 0.359 mV, start-up 0.199 us                                                                      extracted
ff_85_3v0_low    iq          iq 1.27 mA at mid-supply, 1.50 mA over the common mode                                                 extracted
ff_85_3v0_low    short       short 14.8 mA into avss, 11.8 mA from avdd, 14.8 mA after a wake-up (peak 16.9 mA), recovery 0.117 us  extracted
ff_85_3v0_low    power_down  7.6 nA in power-down, 37.3 nA with dvdd absent, leakage 15.22 nA                                       extracted
ff_85_3v0_low    entry       excursion 0.45 mV, output devices 9.3 nA after 200 ns                                                  extracted
ff_85_3v0_low    wake        wake-up 0.662 us                                                                                       extracted
ff_m40_3v0_low   loop        ugb 47.3 MHz, pm 67.0 deg, gain margin 10.9 dB, gain span 97.0 dB, smaller output current 457 uA       extracted
ff_m40_3v0_low   settle      settle 109 ns, slew 47.7 V/us rising, 21.3 V/us falling                                                extracted
ff_m40_3v0_low   offset_cm   change 0.049 mV                                                                                        extracted
ff_m40_3v0_low   trim_range  reach 17.8 mV                                                                                          extracted
ff_m40_3v0_low   buffer      error 0.284 mV, start-up 0.199 us                                                                      extracted
ff_m40_3v0_low   iq          iq 1.19 mA at mid-supply, 1.39 mA over the common mode                                                 extracted
ff_m40_3v0_low   short       short 15.2 mA into avss, 12.4 mA from avdd, 15.2 mA after a wake-up (peak 19.0 mA), recovery 0.114 us  extracted
ff_m40_3v0_low   power_down  0.5 nA in power-down, 28.1 nA with dvdd absent, leakage 0.17 nA                                        extracted
ff_m40_3v0_low   entry       excursion 1.50 mV, output devices 0.001 nA after 200 ns                                                extracted
ff_m40_3v0_low   wake        wake-up 0.543 us                                                                                       extracted
sf_m40_3v0       loop        ugb 41.9 MHz, pm 72.1 deg, gain margin 11.0 dB, gain span 97.5 dB, smaller output current 450 uA       extracted
sf_m40_3v0       settle      settle 120 ns, slew 41.8 V/us rising, 20.0 V/us falling                                                extracted
sf_m40_3v0       offset_cm   change 0.054 mV                                                                                        extracted
sf_m40_3v0       trim_range  reach 17.8 mV                                                                                          extracted
sf_m40_3v0       buffer      error 0.290 mV, start-up 0.199 us                                                                      extracted
sf_m40_3v0       iq          iq 1.18 mA at mid-supply, 1.36 mA over the common mode                                                 extracted
sf_m40_3v0       short       short 16.0 mA into avss, 12.3 mA from avdd, 16.0 mA after a wake-up (peak 19.0 mA), recovery 0.125 us  extracted
sf_m40_3v0       power_down  0.5 nA in power-down, 27.6 nA with dvdd absent, leakage 0.17 nA                                        extracted
sf_m40_3v0       entry       excursion 0.97 mV, output devices 0.004 nA after 200 ns                                                extracted
sf_m40_3v0       wake        wake-up 0.549 us                                                                                       extracted
sf_m40_3v6       loop        ugb 43.1 MHz, pm 73.4 deg, gain margin 10.7 dB, gain span 98.0 dB, smaller output current 565 uA       extracted
sf_m40_3v6       settle      settle 120 ns, slew 41.8 V/us rising, 20.0 V/us falling                                                extracted
sf_m40_3v6       offset_cm   change 0.051 mV                                                                                        extracted
sf_m40_3v6       trim_range  reach 17.7 mV                                                                                          extracted
sf_m40_3v6       buffer      error 0.290 mV, start-up 0.199 us                                                                      extracted
sf_m40_3v6       iq          iq 1.34 mA at mid-supply, 1.52 mA over the common mode                                                 extracted
sf_m40_3v6       short       short 15.2 mA into avss, 11.8 mA from avdd, 15.2 mA after a wake-up (peak 18.9 mA), recovery 0.151 us  extracted
sf_m40_3v6       power_down  0.7 nA in power-down, 24.4 nA with dvdd absent, leakage 0.20 nA                                        extracted
sf_m40_3v6       entry       excursion 2.44 mV, output devices 0.0047 nA after 200 ns                                               extracted
sf_m40_3v6       wake        wake-up 0.559 us                                                                                       extracted
fs_m40_3v0       loop        ugb 43.4 MHz, pm 71.5 deg, gain margin 11.3 dB, gain span 99.2 dB, smaller output current 446 uA       extracted
fs_m40_3v0       settle      settle 112 ns, slew 41.2 V/us rising, 20.4 V/us falling                                                extracted
fs_m40_3v0       offset_cm   change 0.049 mV                                                                                        extracted
fs_m40_3v0       trim_range  reach 18.0 mV                                                                                          extracted
fs_m40_3v0       buffer      error 0.291 mV, start-up 0.199 us                                                                      extracted
fs_m40_3v0       iq          iq 1.16 mA at mid-supply, 1.38 mA over the common mode                                                 extracted
fs_m40_3v0       short       short 14.9 mA into avss, 13.7 mA from avdd, 14.9 mA after a wake-up (peak 19.3 mA), recovery 0.125 us  extracted
fs_m40_3v0       power_down  0.5 nA in power-down, 28.3 nA with dvdd absent, leakage 0.17 nA                                        extracted
fs_m40_3v0       entry       excursion 0.95 mV, output devices 2.6e-05 nA after 200 ns                                              extracted
fs_m40_3v0       wake        wake-up 0.566 us                                                                                       extracted
fs_m40_3v6       loop        ugb 44.5 MHz, pm 72.8 deg, gain margin 11.0 dB, gain span 99.7 dB, smaller output current 561 uA       extracted
fs_m40_3v6       settle      settle 112 ns, slew 41.2 V/us rising, 20.4 V/us falling                                                extracted
fs_m40_3v6       offset_cm   change 0.045 mV                                                                                        extracted
fs_m40_3v6       trim_range  reach 17.9 mV                                                                                          extracted
fs_m40_3v6       buffer      error 0.291 mV, start-up 0.199 us                                                                      extracted
fs_m40_3v6       iq          iq 1.32 mA at mid-supply, 1.55 mA over the common mode                                                 extracted
fs_m40_3v6       short       short 14.1 mA into avss, 13.2 mA from avdd, 14.1 mA after a wake-up (peak 19.1 mA), recovery 0.149 us  extracted
fs_m40_3v6       power_down  0.7 nA in power-down, 22.9 nA with dvdd absent, leakage 0.20 nA                                        extracted
fs_m40_3v6       entry       excursion 1.69 mV, output devices 3e-05 nA after 200 ns                                                extracted
fs_m40_3v6       wake        wake-up 0.562 us                                                                                       extracted
fs_85_3v6        loop        ugb 27.0 MHz, pm 72.3 deg, gain margin 12.9 dB, gain span 90.2 dB, smaller output current 642 uA       extracted
fs_85_3v6        settle      settle 121 ns, slew 40.0 V/us rising, 20.7 V/us falling                                                extracted
fs_85_3v6        offset_cm   change 0.061 mV                                                                                        extracted
fs_85_3v6        trim_range  reach 26.3 mV                                                                                          extracted
fs_85_3v6        buffer      error 0.386 mV, start-up 0.199 us                                                                      extracted
fs_85_3v6        iq          iq 1.38 mA at mid-supply, 1.64 mA over the common mode                                                 extracted
fs_85_3v6        short       short 14.1 mA into avss, 12.5 mA from avdd, 14.1 mA after a wake-up (peak 17.4 mA), recovery 0.145 us  extracted
fs_85_3v6        power_down  2.0 nA in power-down, 39.3 nA with dvdd absent, leakage 1.35 nA                                        extracted
fs_85_3v6        entry       excursion 0.34 mV, output devices 0.93 nA after 200 ns                                                 extracted
fs_85_3v6        wake        wake-up 0.685 us                                                                                       extracted
===============  ==========  =====================================================================================================  =========
