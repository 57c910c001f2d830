read_db $::env(RESULTS)/6_final.odb
check_antennas
