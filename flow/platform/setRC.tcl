# the kit platform's layer RC, where the flow looks for it
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
