Crossings
=========

The five sign-off corners pair each process with one supply, one temperature and one corner of the passives. The crossings are the other combinations that the specification's ranges allow and that load a block hardest: slow devices with low passives, fast devices hot at the low supply, fast devices with high passives, and the skewed processes in the cold. Each block's shortest bench is run once at each crossing on the schematic, without mismatch and outside CI. The level shifters of the trim DAC have a crossing run of their own (`make trim-shifter`, described in the trim DAC document).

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

crossings/ocarail.toml includes signoff/ocarail.toml, so it has the same benches, rows and limits, and adds the crossings as corners. It is kept out of signoff/ because CI runs every configuration there. `make crossings` runs `signoff sim crossings/ocarail.toml BENCH --corner CROSSING --samples 0` for the loop, settle, offset_cm, trim_range, buffer and iq benches at every crossing, three at a time, with one run folder each under build/crossings/CROSSING/BENCH/. It then prints what signoff printed for each run. A missed row is kept as a result, and a run that gives no figure stops the target. A run is repeated only when a circuit, a bench or the configuration has changed.

Each row is judged at every crossing, in place of its own corners. The settle row is set at 3.0 V, so settle runs at 3.0 V at the 3.6 V crossings too. The iq row is set at tt and 3.3 V only, so its figures at the crossings are given for reference.

Results
-------

The figures below come from one run of `make crossings` on commit cbf52e1, on the schematic of ocarail_core and ocarail_trim with junction areas and estimated wire loads. They are the worst over the common mode or over both edges, and they will change with the circuits. The smaller output current is the lower of the drain currents of the two output devices with the load, at the common mode where it is lowest. Every row was met. The lowest phase margin is 65.8 deg (ss_m40_3v0_low) and the lowest gain margin 10.2 dB (ff_m40_3v6_high), against the 60 deg and 10 dB that the schematic must keep before the layout adds its capacitance.

===============  ==========  ================================================================================================  =========
Crossing         Bench       Figures                                                                                           Netlist
===============  ==========  ================================================================================================  =========
ss_m40_3v0_low   loop        ugb 48.7 MHz, pm 65.8 deg, gain margin 11.3 dB, gain span 100 dB, smaller output current 504 uA   schematic
ss_m40_3v0_low   settle      settle 97.6 ns, slew 48.9 V/us rising, 23.7 V/us falling                                          schematic
ss_m40_3v0_low   offset_cm   change 0.055 mV                                                                                   schematic
ss_m40_3v0_low   trim_range  reach 17.9 mV                                                                                     schematic
ss_m40_3v0_low   buffer      error 0.296 mV, start-up 0.199 us                                                                 schematic
ss_m40_3v0_low   iq          iq 1.23 mA at mid-supply, 1.25 mA over the common mode                                            schematic
ss_85_3v0_low    loop        ugb 31.0 MHz, pm 66.4 deg, gain margin 12.4 dB, gain span 91.1 dB, smaller output current 601 uA  schematic
ss_85_3v0_low    settle      settle 102 ns, slew 47.0 V/us rising, 24.1 V/us falling                                           schematic
ss_85_3v0_low    offset_cm   change 0.051 mV                                                                                   schematic
ss_85_3v0_low    trim_range  reach 26.2 mV                                                                                     schematic
ss_85_3v0_low    buffer      error 0.385 mV, start-up 0.199 us                                                                 schematic
ss_85_3v0_low    iq          iq 1.32 mA at mid-supply, 1.37 mA over the common mode                                            schematic
ff_m40_3v6_high  loop        ugb 41.9 MHz, pm 80.9 deg, gain margin 10.2 dB, gain span 97.5 dB, smaller output current 650 uA  schematic
ff_m40_3v6_high  settle      settle 121 ns, slew 36.7 V/us rising, 20.2 V/us falling                                           schematic
ff_m40_3v6_high  offset_cm   change 0.048 mV                                                                                   schematic
ff_m40_3v6_high  trim_range  reach 17.8 mV                                                                                     schematic
ff_m40_3v6_high  buffer      error 0.286 mV, start-up 0.199 us                                                                 schematic
ff_m40_3v6_high  iq          iq 1.42 mA at mid-supply, 1.42 mA over the common mode                                            schematic
ff_85_3v6_high   loop        ugb 25.6 MHz, pm 78.7 deg, gain margin 12.8 dB, gain span 86.8 dB, smaller output current 737 uA  schematic
ff_85_3v6_high   settle      settle 125 ns, slew 35.9 V/us rising, 20.5 V/us falling                                           schematic
ff_85_3v6_high   offset_cm   change 0.065 mV                                                                                   schematic
ff_85_3v6_high   trim_range  reach 26.1 mV                                                                                     schematic
ff_85_3v6_high   buffer      error 0.368 mV, start-up 0.199 us                                                                 schematic
ff_85_3v6_high   iq          iq 1.48 mA at mid-supply, 1.52 mA over the common mode                                            schematic
ff_85_3v0_low    loop        ugb 31.6 MHz, pm 68.2 deg, gain margin 12.5 dB, gain span 86.5 dB, smaller output current 626 uA  schematic
ff_85_3v0_low    settle      settle 104 ns, slew 46.5 V/us rising, 23.4 V/us falling                                           schematic
ff_85_3v0_low    offset_cm   change 0.054 mV                                                                                   schematic
ff_85_3v0_low    trim_range  reach 26.1 mV                                                                                     schematic
ff_85_3v0_low    buffer      error 0.364 mV, start-up 0.199 us                                                                 schematic
ff_85_3v0_low    iq          iq 1.34 mA at mid-supply, 1.39 mA over the common mode                                            schematic
ff_m40_3v0_low   loop        ugb 49.3 MHz, pm 68.2 deg, gain margin 11.1 dB, gain span 97.1 dB, smaller output current 519 uA  schematic
ff_m40_3v0_low   settle      settle 99.2 ns, slew 48.2 V/us rising, 23.1 V/us falling                                          schematic
ff_m40_3v0_low   offset_cm   change 0.050 mV                                                                                   schematic
ff_m40_3v0_low   trim_range  reach 17.9 mV                                                                                     schematic
ff_m40_3v0_low   buffer      error 0.286 mV, start-up 0.199 us                                                                 schematic
ff_m40_3v0_low   iq          iq 1.25 mA at mid-supply, 1.26 mA over the common mode                                            schematic
sf_m40_3v0       loop        ugb 43.3 MHz, pm 73.2 deg, gain margin 11.3 dB, gain span 97.5 dB, smaller output current 472 uA  schematic
sf_m40_3v0       settle      settle 112 ns, slew 41.5 V/us rising, 21.3 V/us falling                                           schematic
sf_m40_3v0       offset_cm   change 0.055 mV                                                                                   schematic
sf_m40_3v0       trim_range  reach 18.0 mV                                                                                     schematic
sf_m40_3v0       buffer      error 0.294 mV, start-up 0.199 us                                                                 schematic
sf_m40_3v0       iq          iq 1.20 mA at mid-supply, 1.21 mA over the common mode                                            schematic
sf_m40_3v6       loop        ugb 44.5 MHz, pm 74.5 deg, gain margin 11.0 dB, gain span 98.0 dB, smaller output current 591 uA  schematic
sf_m40_3v6       settle      settle 112 ns, slew 41.5 V/us rising, 21.3 V/us falling                                           schematic
sf_m40_3v6       offset_cm   change 0.051 mV                                                                                   schematic
sf_m40_3v6       trim_range  reach 17.9 mV                                                                                     schematic
sf_m40_3v6       buffer      error 0.294 mV, start-up 0.199 us                                                                 schematic
sf_m40_3v6       iq          iq 1.37 mA at mid-supply, 1.37 mA over the common mode                                            schematic
fs_m40_3v0       loop        ugb 45.6 MHz, pm 72.7 deg, gain margin 11.4 dB, gain span 99.5 dB, smaller output current 548 uA  schematic
fs_m40_3v0       settle      settle 104 ns, slew 42.8 V/us rising, 22.4 V/us falling                                           schematic
fs_m40_3v0       offset_cm   change 0.048 mV                                                                                   schematic
fs_m40_3v0       trim_range  reach 17.8 mV                                                                                     schematic
fs_m40_3v0       buffer      error 0.288 mV, start-up 0.199 us                                                                 schematic
fs_m40_3v0       iq          iq 1.28 mA at mid-supply, 1.31 mA over the common mode                                            schematic
fs_m40_3v6       loop        ugb 46.5 MHz, pm 73.8 deg, gain margin 11.2 dB, gain span 99.9 dB, smaller output current 678 uA  schematic
fs_m40_3v6       settle      settle 104 ns, slew 42.8 V/us rising, 22.4 V/us falling                                           schematic
fs_m40_3v6       offset_cm   change 0.045 mV                                                                                   schematic
fs_m40_3v6       trim_range  reach 17.7 mV                                                                                     schematic
fs_m40_3v6       buffer      error 0.288 mV, start-up 0.199 us                                                                 schematic
fs_m40_3v6       iq          iq 1.45 mA at mid-supply, 1.45 mA over the common mode                                            schematic
fs_85_3v6        loop        ugb 28.0 MHz, pm 73.1 deg, gain margin 13.2 dB, gain span 90.5 dB, smaller output current 749 uA  schematic
fs_85_3v6        settle      settle 111 ns, slew 41.4 V/us rising, 22.8 V/us falling                                           schematic
fs_85_3v6        offset_cm   change 0.062 mV                                                                                   schematic
fs_85_3v6        trim_range  reach 26.1 mV                                                                                     schematic
fs_85_3v6        buffer      error 0.387 mV, start-up 0.199 us                                                                 schematic
fs_85_3v6        iq          iq 1.49 mA at mid-supply, 1.55 mA over the common mode                                            schematic
===============  ==========  ================================================================================================  =========
