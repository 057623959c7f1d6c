read_db $::env(ROUTED_ODB)

# PARASITICS
define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(ROUTED_SPEF)

# NETLIST WITHOUT SUPPLY PINS
write_verilog $::env(ROUTED_NETLIST)
