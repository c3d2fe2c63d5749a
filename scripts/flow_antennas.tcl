# housnap control antenna check
read_db $env(ANTENNA_ODB)
check_antennas
