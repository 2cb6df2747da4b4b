# Parasitics of the routed design, with the platform's OpenRCX rules
read_db $::env(SAR_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SAR_RCX_RULES)
write_spef $::env(SAR_SPEF)
