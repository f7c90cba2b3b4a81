set layout [file dirname [file normalize [info script]]]
source $layout/floorplan.tcl
foreach leaf {bitcell precharge write_driver sense_amp} {
    source $layout/$leaf.tcl
}
drc off
units microns

# CELL comes from make, as in make layout-sense_amp
draw_$env(CELL)
load $env(CELL)
select top cell
gds write $env(CELL).gds
quit -noprompt
