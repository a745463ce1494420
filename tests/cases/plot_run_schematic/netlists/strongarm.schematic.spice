* stand-in netlist
