read_db $::env(FLOW_ODB)
write_verilog $::env(FLOW_NETLIST)
