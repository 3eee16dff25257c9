# the kit's antenna rules on one drawn block: CELL=name [FOLDER=dir] magic ... scripts/antenna.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
set cell $env(CELL)
set folder [expr {[info exists env(FOLDER)] ? $env(FOLDER) : [file join $root build antenna $cell]}]
file mkdir $folder
cd $folder

crashbackups stop
drc off
gds read [file join $root build layout $cell.gds]
load $cell
select top cell

# every violation is printed by the debug mode, one "Antenna violation" line each
extract do local
extract no all
extract all
feedback clear
antennacheck debug
antennacheck
puts "antenna feedback entries: [feedback count]"
quit -noprompt
