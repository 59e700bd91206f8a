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

RESULTS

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
| doc/ | Design review, headroom at slow_cold, trim DAC, and notes on design failures. |
| tests/ | pytest tests and their cases. |
