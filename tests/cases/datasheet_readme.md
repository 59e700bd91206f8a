# ocarail

The buffer of the datasheet tests.

```
   inp --+--------+
         | buffer |--+-- out
   inn --+--------+<-+
```

## Ports

| Port | Direction | Range | Description |
|---|---|---|---|
| avdd | supply | 3.0 V to 3.6 V | analog supply |
| avss | ground | 0 V | analog ground and substrate |
| dvdd | supply | 1.62 V to 1.98 V | supply of the trim code and enable pins |
| inp | input | 0 V to avdd | non-inverting input |
| inn | input | 0 V to avdd | inverting input, tied to out as a buffer |
| out | output | 0.15 V to avdd - 0.15 V | drives 10 pF parallel with 5 kOhm to mid-supply |
| ibias | input | about 1 V | 10 uA reference current into the pin |
| trim5..trim0 | input | 0 or dvdd | static trim code |
| enable | input | 0 or dvdd | high runs the buffer, low powers it down |

## Results

None.
