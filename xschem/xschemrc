# project xschemrc: kit set-up plus our leaf cells, netlisted as subcircuits
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set top_is_subckt 1
set spiceprefix 1
