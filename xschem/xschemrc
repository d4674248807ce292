#-----------------------------------------------------------------------
# xschemrc : kit settings plus the project's symbol folder
#-----------------------------------------------------------------------

source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# Top-level sheets are netlisted as subcircuits for the macro and benches
set top_is_subckt 1
set netlist_type spice
