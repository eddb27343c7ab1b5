# ------------------------------------------------------------------------------
# layout/hoycs_core.tcl
# Draws the window generator of the core
# ------------------------------------------------------------------------------

units microns
file mkdir build/layout

# The lean write column is not drawn yet, so only the generator is sourced.
set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir hoycs_pgen.tcl]

quit -noprompt
