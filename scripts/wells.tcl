# ----------------------------------------------------------------------------
# wells.tcl  flat extraction of a drawn block, for its well diodes
# ----------------------------------------------------------------------------
# Reads the block named by $env(CELL) from build/layout and writes
# CELL_flat.ext here. Flattening keeps the top cell's labels, so every
# n-well carries the name of the net that its tap ties it to.

set cell $env(CELL)
path search [concat [file normalize ../layout] [path search]]
load $cell
flatten -dotoplabels ${cell}_flat
load ${cell}_flat
extract path [pwd]
extract no coupling
extract all
quit -noprompt
