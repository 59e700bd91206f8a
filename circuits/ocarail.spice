.subckt ocarail avdd avss dvdd inp inn out ibias trim5 trim4 trim3 trim2 trim1 trim0
xcore avdd avss inp inn out ibias trim_up trim_dn ocarail_core
xtrim avdd avss dvdd ibias trim_up trim_dn trim5 trim4 trim3 trim2 trim1 trim0 ocarail_trim
.ends
