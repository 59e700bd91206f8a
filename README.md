# ocarail

ocarail is a rail-to-rail class-AB buffer, a hard macro for a SKY130 microcontroller. It drives the SAR ADC sampling capacitor and the DAC output pin from the 3.0 V to 3.6 V analog supply over -40 C to 85 C, with at least 20 MHz of unity-gain bandwidth into 10 pF parallel with 5 kOhm. Its offset is trimmed once at production test by a 6-bit code.

Complementary NMOS and PMOS input pairs share one tail current through a current switch, which hands the tail to the PMOS pair below a handover common mode (vswitch, about 1.3 V at tt) and to the NMOS pair above it. Both pairs fold into a cascoded summing stage. A Monticelli floating class-AB pair sets the quiescent current of the common-source output stage, which is compensated by two Miller capacitors with nulling resistors. A binary-weighted current DAC, mirrored from the NMOS tail's gate line, trims the offset by sinking current from the summing stage's top nodes.

```
            ibias (10 uA)                  dvdd  trim5..0
              |                              |      |
        +-----v-----+  nbias          +------v------v----+
        |   bias    |---------------->|  trim DAC, level |
        +-----+-----+                 |  shifters        |
              | ncasc pbias pcasc     +--------+---------+
              | vswitch                        | trim_up trim_dn
   inp --+----v----------+  top_l top_r +------v-------+  gp  +-----------+
         | input pairs,  |------------->|   summing    |----->|  output   |--+-- out
   inn --+ current switch|--bot_l bot_r>| folded casc. |  gn  | CS class  |  |
         +---------------+              +------+-------+----->| AB, Cc+Rz |<-+
                                               | vabp vabn    +-----------+
                                        +------+-------+
                                        | class-AB ctl |
                                        +--------------+
```

## Ports

| Port | Direction | Range | Description |
|---|---|---|---|
| avdd | supply | 3.0 V to 3.6 V | analog supply |
| avss | ground | 0 V | analog ground and substrate |
| dvdd | supply | 1.62 V to 1.98 V | supply of the trim code pins, leakage only |
| inp | input | 0 V to avdd | non-inverting input |
| inn | input | 0 V to avdd | inverting input, tied to out as a buffer |
| out | output | 0.15 V to avdd - 0.15 V | drives 10 pF parallel with 5 kOhm to mid-supply |
| ibias | input | about 1 V | 10 uA reference current into the pin |
| trim5..trim0 | input | 0 or dvdd | static trim code, offset binary, trim5 is the MSB; raising the code raises V(out) - V(inp) |

## Results

The figures come from the run of .ci/run in a fresh clone of this revision (`signoff run signoff/ocarail.toml`, verdict SIGNOFF OPEN). Every figure is simulated on the schematic netlist of ocarail_core and ocarail_trim, with junction areas and estimated wire loads, since no layout is drawn yet. The worst figure over the corners is given, with the corner where it falls. The corners are tt (3.3 V, 25 C), slow_cold and slow_hot (ss, 3.0 V, -40 C and 85 C, res and cap high) and fast_cold and fast_hot (ff, 3.6 V, res and cap low).

| Row | Limit | Result | Bench | Corner | Netlist |
|---|---|---|---|---|---|
| Unity-gain bandwidth, lowest over the common mode | at least 20 MHz | 24.5 MHz | loop | slow_hot | schematic |
| Phase margin, lowest over the common mode | at least 55 deg | 62.3 deg | loop | fast_hot | schematic |
| Open-loop DC gain at mid-supply | at least 72 dB | 89.7 dB | loop | fast_hot | schematic |
| Settling of 0.3 V to 2.7 V and back to 1 mV at 3.0 V | at most 200 ns | 114.6 ns | settle | slow_hot | schematic |
| Offset after trim, -40 C to 85 C, 3.0 V to 3.6 V, 40 samples | at most 2.5 mV | 0.90 mV | trim | tt, 85 C | schematic |
| Trim reach from code 32, each direction | at least 15 mV | 18.8 mV | trim_range | slow_cold | schematic |
| Systematic offset change over 0.15 V to VDD - 0.15 V | at most 2 mV | 0.61 mV | offset_cm | fast_hot | schematic |
| Quiescent current with bias and trim DAC, 3.3 V | at most 1.6 mA | 1.118 mA | iq | tt | schematic |
| Whole buffer after power-up, settled error | at most 2.5 mV | 0.35 mV | buffer | slow_hot | schematic |
| Whole buffer over the full staircase, settled error | at most 2.5 mV | 0.34 mV | buffer_sweep | tt | schematic |
| Start-up from 90 % supply to within 1 mV | at most 10 us | 0.21 us | buffer | fast_hot | schematic |
| Move of the trimmed offset from 3.3 V to 3.0 V or 3.6 V (own row) | at most 0.5 mV | 0.36 mV | trim | tt, 85 C | schematic |
| 0.1 % settling time, model against transistors | within 15 % | not measured, the model is not built | model | | |
| Input noise at 1 MHz (stretch) | at most 15 nV/rtHz | 18.1 nV/rtHz, missed | noise | fast_hot | schematic |
| THD at 100 kHz, 2 Vpp (stretch) | below -70 dBc | not measured, the model is not built | model | | |

Reported figures of the same run:

| Figure | Result | Bench | Corner | Netlist |
|---|---|---|---|---|
| Untrimmed offset at 25 C, 40 samples | 0.01 mV to 3.58 mV | trim | tt | schematic |
| Residual right after the trim at 25 C, 40 samples | 0.002 mV to 0.37 mV | trim | tt | schematic |
| Spread of the offset change over common mode, one sigma of 40 samples | 0.63 mV | offset_cm | tt | schematic |
| Reference current into ibias | 10.23 uA | iq | tt | schematic |
| Input noise at 1 MHz | 15.6 nV/rtHz | noise | tt | schematic |
| Unity-gain bandwidth, highest over the common mode | 62.9 MHz | loop | fast_cold | schematic |
| Open-loop gain at the ends of the common-mode range, lowest | 62.4 dB | loop | fast_hot | schematic |

The ugb and pm rows are met on the schematic only. The specification judges them on the extracted core, which is not drawn yet (signoff/pending).

## Running

The sign-off is `signoff`, which the project needs installed (it is not part of this repository). Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that every failure is on the list in signoff/pending.

| Command | What it does |
|---|---|
| `make signoff` | The main job: runs every bench at the corners and mismatch samples of the specification (`signoff run signoff/ocarail.toml`), prints the results table and the verdict, then the pending list. |
| `make test` | The unit tests of the trim procedure, its simulation tester and the look-up tables (pytest). |

Other targets:

| Command | What it does |
|---|---|
| `make luts` | Sweeps both devices at the processes of the corners and at -40 C, 25 C and 85 C, and writes gm/ID, intrinsic gain, fT and current density into build/luts/. |
| `make trim SEED=7` | Runs the production trim on one mismatch sample at tt, 25 C, and prints the chosen code and the residual. |
| `make sim BENCH=loop CORNER=slow_hot` | One bench at one corner. |
| `make trim-dac`, `make trim-shifter` | Recorded runs of the trim DAC and its level shifters, outside CI (doc/trim_dac.rst). |

`make size`, `make layout`, `make pex`, `make model` and `make datasheet` are not built yet and fail with a message. .ci/run installs the Python packages (numpy, scipy, matplotlib, pytest), builds the look-up tables, runs `make test` and the whole sign-off, and prints signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | Hand-written SPICE, one block a file: ocarail_bias, ocarail_input, ocarail_summing, ocarail_classab, ocarail_output, ocarail_core, ocarail_trim and the top cell ocarail. |
| benches/ | ngspice decks, the shared reference and load fixture, and the trim command bench. |
| ocarail/ | Python: kit headers, look-up tables, the production trim procedure and its ngspice tester. |
| signoff/ | The sign-off configuration, the locked limits and the pending list. |
| doc/ | Design review, headroom at slow_cold, slow_hot and fast_hot, trim DAC, and notes on design failures. |
| tests/ | pytest tests and their cases. |
