* hierarchical netlist as signoff writes it for a schematic
.subckt ar_summing vdd vss nd1 nd2 pd1 pd2 gp gn ibias bp_tail bp_casc bn_casc
XM27 fb vfp fa vdd sg13_hv_pmos w=4u l=1u
.ends ar_summing
.subckt angle_rail vdd vss inp inm out ibias trim0 trim1 trim2 trim3 trim4 trim5
Xsumming vdd vss nd1 nd2 pd1 pd2 gp gn ibias bp_tail bp_casc bn_casc ar_summing
.ends angle_rail
