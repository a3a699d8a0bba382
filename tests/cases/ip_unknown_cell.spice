* ==============================================================================
* ip_unknown_cell.spice  -  an instance of a cell that no netlist defines
* ==============================================================================
.subckt wrapper a b vdd vss
x1 a b vdd vss amp_behavioural
.ends wrapper
