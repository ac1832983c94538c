# parasitics of the routed logic with the platform's OpenRCX rules, run by scripts/logic_flow.tcl
read_db $::env(SHELQ_ROUTED)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SHELQ_SPEF)
