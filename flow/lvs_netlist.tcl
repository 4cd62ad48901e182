# Routed sequencer as Verilog with its supply pins, for the LVS

read_db $::env(LVS_ODB)
write_verilog -include_pwr_gnd powered.v
