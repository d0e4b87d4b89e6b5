* flat netlist as signoff writes it for an extracted cell
.subckt angle_rail vdd vss inp inm out ibias trim0 trim1 trim2 trim3 trim4 trim5
X0 xsumming_fb xsumming_vfp xsumming_fa vdd sg13_hv_pmos w=4u l=1u
C0 xsumming_fa vss 1.2f
.ends angle_rail
