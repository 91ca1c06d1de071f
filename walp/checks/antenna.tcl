# magic -dnull -noconsole -rcfile <kit magicrc> walp/checks/antenna.tcl, with WALP_GDS and WALP_CELL set

crashbackups stop
drc off

foreach name {WALP_GDS WALP_CELL} {
    if {![info exists ::env($name)]} {
        puts "antenna: $name is not set"
        exit 2
    }
}
set gds $::env(WALP_GDS)
set top $::env(WALP_CELL)
if {![file isfile $gds]} {
    puts "antenna: no GDS $gds"
    exit 2
}

# gds read does not fail on a bad file, so the top cell must be among those read
gds read $gds
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    puts "antenna: $gds holds no cell $top"
    exit 2
}
load $top -dereference
select top cell

# the kit's antenna ratios come with the tech file; antennacheck reads the extraction
extract do local
extract no all
extract all
antennacheck

set violations [feedback count]
puts "antenna_violations = $violations"
if {$violations > 0} {
    feedback why
    exit 1
}
quit -noprompt
