# ------------------------------------------------------------------------------
# layout/hoycs_core.tcl
# Draws the write column and the window generator
# ------------------------------------------------------------------------------

units microns
file mkdir build/layout

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir hoycs_wrcol.tcl]
source [file join $layout_dir hoycs_pgen.tcl]

quit -noprompt
