# The routed block as a CDL netlist of kit cells, for the pixel's LVS
read_db $::env(FLOW_RESULTS)/6_final.odb
write_cdl -masters $::env(FLOW_HOME)/platforms/sky130hd/cdl/sky130hd.cdl $::env(FLOW_CDL)
