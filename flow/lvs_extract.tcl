# Routed GDS to SPICE for the LVS, devices and connectivity only

gds read $env(LVS_GDS)
load $env(LVS_TOP)

extract no all
extract all
ext2spice lvs
ext2spice -o extracted.spice $env(LVS_TOP).ext

quit -noprompt
