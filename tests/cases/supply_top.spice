* top cell for the supply run's tests, the reference current returned to ground outside the core
.subckt ocarail avdd avss dvdd inp inn out ibias trim5 trim4 trim3 trim2 trim1 trim0 enable
xcore avdd avss inp inn out ibias trim_up trim_dn ocarail_core
rbias ibias avss 100k
.ends
