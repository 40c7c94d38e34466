# Writes the CDL of a routed block including the filler cells (ORFS's 6_final.cdl omits them and fails
# the kit LVS). env: ODB (6_final.odb), OUT (cdl), MASTERS (kit CDL and our cell CDLs, space-separated)
read_db $::env(ODB)
write_cdl -include_fillers -masters $::env(MASTERS) $::env(OUT)
