read_db $::env(RESULTS_DIR)/6_final.odb
write_cdl -masters $::env(CDL_MASTERS) -include_fillers $::env(CDL_OUT)
