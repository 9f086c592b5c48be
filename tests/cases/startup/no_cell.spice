* stand-in netlist without the cell
.subckt other_cell a b
r1 a b 1k
.ends
