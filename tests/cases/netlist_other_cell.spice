* a netlist of some other cell
.subckt nokit_buffer a y vdd vss
.ends nokit_buffer
