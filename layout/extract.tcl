crashbackups stop
drc off

# FLAT COPY
# The sign-off extraction reads the flattened GDS, so the merged netlist is taken from the same.
cd build/layout/extract
gds read ../dsm_ota.gds
cellname rename dsm_ota dsm_ota_cells
load dsm_ota_cells
flatten dsm_ota
load dsm_ota
select top cell

# EXTRACTION
extract do local
extract no resistance
extract do aliases
extract all

# SPICE
# A merged device keeps the junction areas of its first unit, which m then multiplies. Magic puts
# the whole area of a node on one of its devices, so the areas are first shared out by width (-d).
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -d -o merged.spice

# DUMMIES AND MISMATCH
# The kit's models divide the threshold mismatch by sqrt(l*w*mult), and m does not enter it, so
# every merged device gets mult equal to its m. A dummy with all four terminals on one net
# carries no current and no charge, and is left out.
set source [open merged.spice]
set lines [split [string trimright [read $source] \n] \n]
close $source
set sink [open ../dsm_ota.spice w]
set capacitors {}
foreach line $lines {
    set fields [split $line]
    if {[string match X* $line] && [llength $fields] > 5 &&
        [llength [lsort -unique [lrange $fields 1 4]]] == 1} {
        continue
    }
    if {[string match C* $line]} {
        lassign $fields name first second value
        if {$value ne "0"} {
            lappend capacitors [list {*}[lsort [list $first $second]] $value]
        }
        continue
    }
    if {[string match .ends* $line]} {
        # COUPLING CAPACITORS
        # Magic lists them in hash order, which changes from run to run, so they are sorted by
        # their nets to keep the netlist and the simulations repeatable. Those below its
        # printed resolution read 0 and are left out.
        set count 0
        foreach capacitor [lsort $capacitors] {
            puts $sink "C$count [join $capacitor]"
            incr count
        }
    }
    regsub { M=([0-9]+)} $line { m=\1 mult=\1} line
    puts $sink $line
}
close $sink
quit -noprompt
