read_db $::env(FLOW_ODB)
check_antennas -verbose
