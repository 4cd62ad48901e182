# Extracted routed sequencer against the flow's netlist with supplies

# The kit's cell subcircuits go into the netlist ahead of the Verilog, so
# that netgen takes each cell's pin order from them.
set layout [readnet spice extracted.spice]
set source [readnet spice $env(LVS_CELLS)]
readnet verilog powered.v $source

lvs "$layout $env(LVS_TOP)" "$source $env(LVS_TOP)" $env(LVS_SETUP) lvs.out -json
