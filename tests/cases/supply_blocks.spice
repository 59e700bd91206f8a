* 3.3 mA at 3.3 V
.subckt fixed avdd avss
rsupply avdd avss 1k
.ends

* 0.825 mA at 3.3 V, and inp / 2 kOhm more into avss
.subckt ramp avdd avss inp
rsupply avdd avss 4k
rinput inp avss 2k
.ends
