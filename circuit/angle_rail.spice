* angle-rail: rail-to-rail class-AB unity-gain buffer

.include ar_bias.spice
.include ar_input.spice
.include ar_summing.spice
.include ar_output.spice
.include ar_trimdac.spice

.subckt angle_rail vdd vss inp inm out ibias trim0 trim1 trim2 trim3 trim4 trim5 pd
Xbias vdd vss ibias bp_tail vref_hi vref_lo bp_casc bn_casc bn pd pdb pdbt rdy rdyb tp ar_bias
Xinput vdd vss inp inm nd1 nd2 pd1 pd2 bn bp_tail vref_hi vref_lo tp ar_input
Xsumming vdd vss nd1 nd2 pd1 pd2 gp gn bn bp_tail bp_casc bn_casc rdy rdyb ar_summing
Xoutput vdd vss gp gn out rdy rdyb ar_output
Xtrim vdd vss bn nd1 nd2 trim0 trim1 trim2 trim3 trim4 trim5 pd pdbt ar_trimdac

.ends angle_rail
