Subcircuit parameters in the top-level netlist
==============================================

The netlist from scripts/netlist.sh had no wn and wp on the .subckt line.
With top_is_subckt set, xschem writes only the ports on that line and takes
no template from the schematic. The defaults are written instead as a
.param line from the spice attribute of the schematic, which xschem places
inside the subcircuit. ngspice treats that line as an overridable default,
so instance values still apply (checked with and without a matching
parameter on the .subckt line).
