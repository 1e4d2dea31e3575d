# Capacitance-only extraction of the drawn gm_cell, as the project's own netlist.
# Run by `make pex` in an empty build/pex, on the GDS with its rhigh layers that
# layout/pex.py has flattened, so that Magic finds each device from all its layers.
# The netlist keeps every device and every coupling capacitor that Magic finds;
# layout/pex.py then hands the capacitance of each rhigh body to its resistor.
crashbackups stop
drc off
gds read gm_cell.gds
load gm_cell
select top cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice cthresh 0
ext2spice -o gm_cell.magic.spice
quit -noprompt
