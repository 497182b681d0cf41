# ------------------------------------------------------------------------------
# xschemrc  Kit libraries and the Brolix symbol for xschem
# ------------------------------------------------------------------------------

# The kit's rc takes its models folder from PDK when that is set, and shells
# set up for other kits export PDK=sky130A.
set ::env(PDK) ihp-sg13g2
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# project symbols
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
