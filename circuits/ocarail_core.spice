.include ocarail_bias.spice
.include ocarail_input.spice
.include ocarail_summing.spice
.include ocarail_classab.spice
.include ocarail_output.spice
.include ocarail_limit.spice

.subckt ocarail_core avdd avss inp inn out ibias trim_up trim_dn en enb en_ab enb_ab en_out enb_out ncasc
xbias avdd avss ibias ncasc pbias pcasc vswitch en enb ocarail_bias
xinput avdd avss inp inn ibias vswitch trim_dn trim_up bot_l bot_r ocarail_input
xsumming avdd avss pbias pcasc ncasc vabp vabn trim_dn trim_up bot_l bot_r gp gn ocarail_summing
xclassab avdd avss pbias ibias vabp vabn gp gn en_ab enb_ab en_out enb_out ocarail_classab
xoutput avdd avss gp gn out en_out enb_out ocarail_output
xlimit avdd avss ibias pbias gp gn ocarail_limit
.ends
