* core of two resistive blocks for the supply run's tests
.include supply_blocks.spice

.subckt ocarail_core avdd avss inp inn out ibias trim_up trim_dn
xfixed avdd avss fixed
xramp avdd avss inp ramp
.ends
