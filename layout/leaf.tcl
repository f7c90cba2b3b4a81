# Draws one cell of a leaf script alone into build/layout/CELL.gds. LEAF names
# the script and CELL the cell (default: the leaf itself), both from the environment.
set layout [file dirname [file normalize [info script]]]
set leaf $env(LEAF)
set cell [expr {[info exists env(CELL)] ? $env(CELL) : $leaf}]
source $layout/floorplan.tcl
source $layout/$leaf.tcl
drc off
units microns
draw_$cell
load $cell
select top cell
gds write $cell.gds
quit -noprompt
