# ocarail

ocarail is a rail-to-rail class-AB buffer, a hard macro for a SKY130 microcontroller. It drives the SAR ADC sampling capacitor and the DAC output pin from the 3.0 V to 3.6 V analog supply over -40 C to 85 C, with at least 20 MHz of unity-gain bandwidth into 10 pF parallel with 5 kOhm. Its offset is trimmed once at production test by a 6-bit code.

Complementary NMOS and PMOS input pairs share one tail current through a current switch, which hands the tail to the PMOS pair below a handover common mode (vswitch, about 1.22 V at tt) and to the NMOS pair above it. Both pairs fold into a cascoded summing stage, and while the PMOS pair serves, two sinks fed from the switched tail draw from the top nodes what the NMOS pair would, so the summing branches carry the same current at every common mode. A Monticelli floating class-AB pair sets the quiescent current of the common-source output stage, which is compensated by two Miller capacitors with nulling resistors. A replica of each output device at 1/300 sits on its gate, and once the replica's current passes a threshold, a clamp lifts gp or pulls gn, which limits the output current into a short to either rail to about 15 mA. A binary-weighted current DAC, mirrored from the NMOS tail's gate line, trims the offset by sinking current from the summing stage's top nodes.

The enable pin powers the buffer down. Its level shifter has no latch: a pull-up to avdd holds it at "powered down" whenever enable is low or dvdd is absent, in either supply order. In power-down, switches hold every bias line, the class-AB stack lines, both output gates and the Miller capacitors' inner nodes at the rail that turns their devices off, out is high impedance, and the supply current is a few nanoamperes. On entry the class-AB stack lines are ramped off first, so the quiescent current of both output devices falls while the loop still holds out, and the other holds follow about 100 ns later. At a wake-up the bias lines are released at once, and the output stage once ncasc, the last bias line, is up, so the current limiter is in place before the output devices conduct. This holds when enable rises with avdd already up. When avdd is switched on quickly with enable already high, the output stage is released before the bias lines are up, so out swings toward avdd before it settles, and the current into a shorted output is not limited until the bias is up. The trim code is static, so the trimmed offset after a wake-up is the one before it.

```
            ibias (10 uA)                  dvdd  trim5..0  enable
              |                              |      |        |
        +-----v-----+  nbias          +------v------v--------v--+
        |   bias    |---------------->|  trim DAC, level        |
        +-----+-----+                 |  shifters, enable stage |
              | ncasc pbias pcasc     +--------+----------------+
              | vswitch                        | trim_up trim_dn, holds' control lines
   inp --+----v----------+  top_l top_r +------v-------+  gp  +-----------+
         | input pairs,  |------------->|   summing    |----->|  output   |--+-- out
   inn --+ current switch|--bot_l bot_r>| folded casc. |  gn  | CS class  |  |
         +---------------+              +------+-------+----->| AB, Cc+Rz |<-+
                                               | vabp vabn    +-----+-----+
                                        +------+-------+            | gp gn
                                        | class-AB ctl |      +-----+-----+
                                        +--------------+      |  current  |
                                                              |  limiter  |
                                                              +-----------+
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
| enable | input | 0 or dvdd | high runs the buffer, low powers it down; out is high impedance in power-down |

## Results

The figures come from `signoff run signoff/ocarail.toml` and `signoff run signoff/ocarail_core.toml` in the run of .ci/run in a fresh clone of commit 2b32c4c (verdicts SIGNOFF PASS for both), whose circuits, layout, benches and model this revision keeps. ocarail_core is simulated from its drawn layout, extracted by Magic with capacitance only, and the trim DAC with the enable stage, ocarail_trim, from its schematic with junction areas and estimated wire loads. signoff's own table calls these rows "met on the schematic" because the trim DAC is still a schematic, while the core netlist that it simulates is the extraction (build/signoff/ocarail/netlists/ocarail_core.spice). The worst figure over the corners is given, with the corner where it falls. The corners are tt (3.3 V, 25 C), slow_cold and slow_hot (ss, 3.0 V, -40 C and 85 C, res and cap high) and fast_cold and fast_hot (ff, 3.6 V, res and cap low). The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every row with its minimum, typical and maximum and the main curves, generated from the same run.

| Row | Limit | Result | Bench | Corner | Netlist |
|---|---|---|---|---|---|
| Unity-gain bandwidth, lowest over the common mode | at least 20 MHz | 24.83 MHz | loop | slow_hot | extracted core |
| Phase margin, lowest over the common mode | at least 55 deg | 68.3 deg | loop | fast_cold | extracted core |
| Phase margin in the core's own configuration | at least 55 deg | 68.3 deg | loop | fast_cold | extracted core |
| Open-loop DC gain at mid-supply | at least 72 dB | 95.1 dB | loop | fast_hot | extracted core |
| Open-loop gain from 0.3 V to VDD - 0.3 V (own row) | at least 72 dB | 86.5 dB | loop | fast_hot | extracted core |
| Settling of 0.3 V to 2.7 V and back to 1 mV at 3.0 V | at most 200 ns | 132.9 ns | settle | slow_hot | extracted core |
| Offset after trim, -40 C to 85 C, 3.0 V to 3.6 V, 40 samples | at most 2.5 mV | 1.14 mV | trim | tt, 85 C | extracted core |
| Trim reach from code 32, each direction | at least 15 mV | 17.70 mV | trim_range | fast_cold | extracted core |
| Systematic offset change over 0.15 V to VDD - 0.15 V | at most 2 mV | 0.068 mV | offset_cm | fast_hot | extracted core |
| Quiescent current with bias and trim DAC, 3.3 V, mid-supply | at most 1.6 mA | 1.286 mA | iq | tt | extracted core |
| Whole buffer after power-up, settled error | at most 2.5 mV | 0.38 mV | buffer | slow_hot | extracted core |
| Whole buffer over the full staircase, settled error | at most 2.5 mV | 0.33 mV | buffer_sweep | tt | extracted core |
| Start-up from 90 % supply to within 1 mV, on a 2 us ramp of the supplies and the input (the ramp's tail, not the buffer's own start-up time, which is longer on a fast supply ramp) | at most 10 us | 0.20 us | buffer | fast_hot | extracted core |
| Move of the trimmed offset from 3.3 V to 3.0 V or 3.6 V (own row) | at most 0.5 mV | 0.070 mV | trim | tt, 85 C | extracted core |
| Current into out shorted through 1 Ohm to either rail, and after a wake-up into a short (own row) | at most 20 mA | 15.6 mA | short | slow_cold | extracted core |
| Recovery from a released short to within 1 mV (own row) | at most 1 us | 0.14 us | short | fast_cold | extracted core |
| Supply current in power-down, avdd and dvdd, reference excluded (own row) | at most 1 uA | 9.5 nA | power_down | fast_hot | extracted core |
| Supply current with dvdd and enable at 0 V, either forced state (own row) | at most 1 uA | 42.9 nA | power_down | fast_hot | extracted core |
| Wake-up, enable at 50 % of dvdd to out within 1 mV (own row) | at most 1 us | 0.696 us | wake | slow_hot | extracted core |
| Entry into power-down, out beyond the span from its value to mid-supply (own row) | at most 5 mV | 2.72 mV | entry | fast_cold | extracted core |
| Entry into power-down, each output device 200 ns after the edge (own row) | at most 1 uA | 10.7 nA | entry | fast_hot | extracted core |
| Output leakage in power-down, out at 0.15 V and VDD - 0.15 V (own row) | at most 10 nA at tt | 0.32 nA | power_down | tt | extracted core |
| Pin driven from 0 V to avdd in power-down, peak through either output device (own row) | at most 100 uA at tt and fast_hot | 2.36 uA | pin | fast_hot | extracted core |
| 0.1 % settling time, model against transistors, each edge | within 15 % | 10.4 % | model | fast_hot | extracted core and model |
| Input noise at 1 MHz (stretch) | at most 15 nV/rtHz | 19.0 nV/rtHz, missed | noise | slow_hot | extracted core |
| THD at 100 kHz, 2 Vpp (stretch) | below -70 dBc | -76.5 dBc | model | slow_cold | model |

Reported figures of the same run:

| Figure | Result | Bench | Corner | Netlist |
|---|---|---|---|---|
| Untrimmed offset at 25 C, 40 samples | 0.0036 mV to 4.44 mV | trim | tt | extracted core |
| Residual right after the trim at 25 C, 40 samples | 0.0036 mV to 0.34 mV | trim | tt | extracted core |
| Spread of the offset change over common mode, one sigma of 40 samples | 1.27 mV | offset_cm | tt | extracted core |
| Unity-gain bandwidth, highest over the common mode | 62.3 MHz | loop | fast_cold | extracted core |
| Gain margin, lowest over the common mode | 10.8 dB | loop | fast_cold | extracted core |
| Smaller output-device current with the load, lowest over the common mode | 443 uA | loop | slow_cold | extracted core |
| Supply current over the common mode, load resistor lifted, highest | 1.506 mA | iq | tt | extracted core |
| Slew rate of the step, rising and falling | 35.5 V/us and 19.0 V/us | settle | slow_hot, slow_cold | extracted core |
| Input noise at 1 MHz | 16.6 nV/rtHz | noise | tt | extracted core |
| Current into a short at tt, out to avss and out to avdd | 14.9 mA and 12.5 mA | short | tt | extracted core |
| Peak current of a wake-up into a short to avss | 19.2 mA | short | slow_cold | extracted core |
| Output leakage in power-down at the hot fast corner | 18.3 nA | power_down | fast_hot | extracted core |
| Current limiter's clamp current at mid-supply, highest | 1.7 nA | loop | fast_hot | extracted core |
| Current limiter's own supply current while it limits a short, avdd and avss | 0.234 mA and 0.222 mA | short_limiter | fast_cold | extracted core, `signoff sim` runs outside CI |
| Core area | 34,861 um2 (148.5 um by 234.8 um) | | | layout |
| Core wiring capacitance | 3,205 fF | | | extracted core |

The model rows compare the Python model with the transistors of the extracted core. The model (ocarail/model.py, described in doc/model.rst) takes every parameter from block runs that its bench makes at the same corner, and settles within 10.4 % of the transistors' time on both edges at every corner. THD is the model's alone. The model bench also prints the model's wake-up (a delay from a block run plus its own large-signal response) beside the transistors', with no limit.

The schematic, before drawing, kept at least 60 deg of phase margin and 10 dB of gain margin at every corner and at eleven crossings of process, supply, temperature and passives (the Crossings document, which also gives the same runs on the extracted core, with the power-down holds drawn: at least 65.0 deg and 10.1 dB). The noise stretch row is missed and listed in signoff/pending with its reason.

## Layout

The drawn core is built from layout/ocarail_core.tcl, which places the kit's device generators and draws every wire. Both input pairs, the top sources, the bottom mirror and the current-switch mirror share common-centroid diffusions with dummies, and the two Miller capacitors and nulling resistors sit symmetric about the output pair. The floorplan and matching are described in doc/layout.rst. Magic's and KLayout's DRC find no error and LVS matches (`signoff run signoff/ocarail_core.toml`). The output stage's metal is sized for a 20 mA short, every supply drop is a via array, and `make em` finds every one of the 85 supply and output paths in its table within the kit's current ratings in the CI run of commit 2b32c4c, with the current limiter's own current in a short counted. The power-down holds stand beside the lines that they hold, in the bias, class-AB and output cells.

![ocarail_core layout](doc/ocarail_core_layout.png)

## Running

The sign-off is `signoff`, which the project needs installed (it is not part of this repository). Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that every failure is on the list in signoff/pending.

| Command | What it does |
|---|---|
| `make signoff` | The main job: runs every bench at the corners and mismatch samples of the specification (`signoff run signoff/ocarail.toml`), prints the results table and the verdict, then the pending list. |
| `make test` | The unit tests of the trim procedure, its simulation tester, the look-up tables, the sizing pre-screen, the model, the datasheet generator, the current-rating check and the block supply run (pytest). |
| `make layout` | Draws ocarail_core from layout/ocarail_core.tcl into build/layout/ocarail_core.gds. |
| `make em` | Measures the cuts and widths of every supply and output path of the built core against its worst current and the kit's current rating, from the table in doc/layout.rst, and prints one line a path. It fails on a path whose rating is below its worst current and on a row that no longer matches the drawing. |
| `make datasheet` | Writes doc/datasheet.md and its curves under doc/datasheet/ from the last sign-off run. On a clean clone it first draws the layout and signs off both configurations. |

Other targets:

| Command | What it does |
|---|---|
| `make luts` | Sweeps both devices at the processes of the corners and at -40 C, 25 C and 85 C, and writes gm/ID, intrinsic gain, fT and current density into build/luts/, with the headroom tables. |
| `make pex CORNER=fast_hot` | Extracts the core (`signoff extract`) and runs the loop and settle benches on the extracted core and on the schematic (which holds no wire loads since the core was drawn), printing ugb, pm, gain, gain margin, settling and slew of both side by side. |
| `make layout-picture` | Writes doc/ocarail_core_layout.png from the built GDS. |
| `make crossings` | The shortest benches at eleven crossings outside the five corners, recorded in doc/crossings.rst. It runs outside CI. |
| `make trim SEED=7` | Runs the production trim on one mismatch sample at tt, 25 C, and prints the netlists that it simulates, the chosen code and the residual. Once build/layout/ocarail_core.gds exists, the core is extracted first (`signoff extract`, logs in build/trim/extract) and simulated from its extraction, as in the sign-off. Before that, the schematic is simulated. |
| `make size CORNER=ss TEMP=-40` | Widths of every core device from the look-up tables beside the netlist's, the analytical pre-screen of poles, zero, phase margin, gain and slew at that process and temperature, and the loop and settle benches (schematic) beside it. CORNER may also name a corner of the specification. |
| `make model CORNER=slow_hot` | The model bench at one corner: block runs of the extracted core, the model's parameters, and the model's settling, slew and final levels beside the transistors' on the same step, with its THD (doc/model.rst). |
| `make sim BENCH=loop CORNER=slow_hot` | One bench at one corner. |
| `make supply-currents` | The worst avdd and avss current of each block of the core, from the schematic at the five corners over the input common mode, for the current-rating table. It runs outside CI. |
| `make trim-dac`, `make trim-shifter` | Recorded runs of the trim DAC and its level shifters with the enable stage, outside CI (doc/trim_dac.rst). |
| `make sim BENCH=short_limiter CORNER=fast_cold` | The current limiter's own supply currents while it limits a short to each rail, for the current-rating table (doc/layout.rst). No row reads them, so the sign-off does not run this bench. |

.ci/run installs the Python packages from requirements.txt, builds the look-up tables and the layout, checks the layout's current ratings (`make em`, whose failure sets the exit status and lets the run go on), runs `make test`, signs off both configurations (signoff/ocarail.toml, kind models, and signoff/ocarail_core.toml, kind analog, which checks DRC and LVS of the drawn core and holds its phase margin), runs `make size CORNER=ss TEMP=-40` and `make datasheet`, and prints signoff/pending. In a fresh clone of 2b32c4c with an empty HOME it took 17 min 33 s on 8 cores, 9 min 16 s of it in the spec check of the models configuration and 2 min 32 s in its planted faults. Every operating point of the extracted core needs ngspice's gmin stepping, so the offset and model benches ramp their input slowly instead of sweeping it, which continues from the previous point (failure note: DC sweeps that paid gmin stepping at every point). A machine with 2 cores can be expected to take roughly four times as long as one with 8.

The Python packages that the scripts, benches and tests import (numpy, scipy, matplotlib, pytest and klayout) are listed once, in requirements.txt. `make test` and `make signoff` install them first when they are missing, and .ci/run installs from the same file.

ocarail holds no clocked logic. The trim code pins are static, and the enable stage is a chain of inverters and two gates whose timing comes from small capacitors. Both are analog cells simulated with the trim DAC in every bench, so there is no logic bench, no reset test and no OpenROAD flow, and the sign-off judges the enable stage through the power-down rows.

### Planted faults

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project, and each one's first lines say that it is a deliberate test bug.

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| pair_unit_swapped | ocarail_core | one unit of the common-centroid NMOS input pair wired to the other side in the layout script | LVS |
| limit_replica_on_senn | ocarail | the PMOS output's replica drawn with its drain on the NMOS limiter's sense line, so the PMOS limiter never sees its current | the short_circuit row |
| dac_reference_on_tail_line | ocarail | the trim DAC's reference device netlisted with its drain on the tail's gate line, where it becomes a second reference diode | the trim_range row |
| trim_outputs_swapped | ocarail | the trim DAC's up and down outputs swapped where the top cell wires them to the core | the trim_range row |
| enable_rest_reversed | ocarail | the enable stage's resting pull-up drawn as a pull-down, so the shifter rests at "running" and the buffer never powers down | the pd_current row |

dac_reference_on_tail_line halves the input tail current and leaves the DAC without current, so it moves the model's parameters with it, since they come from block runs of the same netlist. In a run of the model bench at tt with the patch applied (`signoff sim signoff/ocarail.toml model --corner tt` on the circuits of 4cd3511), the model's gain-bandwidth fell from 38.4 MHz to 22.3 MHz, its rising slew from 44.6 V/us to 20.3 V/us and its trim step to zero, and it still settled within 9.2 % of the transistors.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | Hand-written SPICE, one block a file: ocarail_bias, ocarail_input, ocarail_summing, ocarail_classab, ocarail_output, ocarail_limit, ocarail_core, ocarail_trim and the top cell ocarail. |
| benches/ | ngspice decks, the shared reference and load fixture, and the trim and model command benches. |
| ocarail/ | Python: kit headers, look-up tables, the sizing pre-screen, the buffer model, the production trim procedure and its ngspice tester, the datasheet generator, the current-rating check and the block supply run. |
| layout/ | The Magic script of the drawn core and the script of its picture. |
| signoff/ | The sign-off configurations, the locked limits and the pending list. |
| crossings/ | The configuration of the crossing runs, outside CI. |
| doc/ | The datasheet and its curves, design review, the model, headroom at slow_cold, slow_hot and fast_hot, trim DAC, layout, crossings, and notes on design failures. |
| tests/ | pytest tests and their cases, and the planted faults' patches. |
