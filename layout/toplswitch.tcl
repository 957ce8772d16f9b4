# TOPL switch layout

# Draw the top switch without its PMOS helper, on the TOPL port
set cell toplswitch
set plate TOPL
set helper_drawn 0
source [file join [file dirname [file normalize [info script]]] topswitch.tcl]
