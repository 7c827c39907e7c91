# Simulation netlist of the drawn OTA: the flattened layout as the sign-off extraction takes it,
# with the parallel units of every device merged into one instance.

crashbackups stop
drc off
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
# Magic gives a merged device the junction area of its first unit and multiplies it by m, unless
# the areas of each node are shared out over its devices by width (-d).
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -d -o merged.spice

# DUMMIES AND MISMATCH
# A unit's mismatch sigma scales with 1/sqrt(l*w*mult) in the kit's models, which never see m,
# so every merged device gets mult equal to its m. A dummy with all four terminals on one net
# carries no current and no charge, and is left out.
set source [open merged.spice]
set sink [open ../dsm_ota.spice w]
while {[gets $source line] >= 0} {
    set fields [split $line]
    if {[string match X* $line] && [llength $fields] > 5 &&
        [llength [lsort -unique [lrange $fields 1 4]]] == 1} {
        continue
    }
    regsub { M=([0-9]+)} $line { m=\1 mult=\1} line
    puts $sink $line
}
close $source
close $sink
quit -noprompt
