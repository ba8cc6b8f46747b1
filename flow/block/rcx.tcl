# RC extraction of the routed block at one RC corner (OpenRCX with one of the
# kit's calibre-derived rule files) -> SPEF. Run from the corner's run folder:
# openroad -exit -no_init -threads 2 rcx.tcl
read_db $::env(RCX_ODB)
define_process_corner -ext_model_index 0 $::env(RCX_CORNER)
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RCX_SPEF)
