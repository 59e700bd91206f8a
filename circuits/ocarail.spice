.subckt ocarail avdd avss dvdd inp inn out ibias trim5 trim4 trim3 trim2 trim1 trim0 enable
xcore avdd avss inp inn out ibias trim_up trim_dn en enb en_ab enb_ab en_out enb_out ncasc ocarail_core
xtrim avdd avss dvdd ibias trim_up trim_dn trim5 trim4 trim3 trim2 trim1 trim0 enable ncasc en enb en_ab enb_ab en_out enb_out ocarail_trim
.ends
