source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
