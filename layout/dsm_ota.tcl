# SIZES
# name     model                        finger w  l     fingers  devices
array set size {
    pair     {sky130_fd_pr__nfet_01v8_lvt  5     0.9   9   2}
    tail     {sky130_fd_pr__nfet_01v8      4     1     18  1}
    nout     {sky130_fd_pr__nfet_01v8      2     1     3   2}
    cascode  {sky130_fd_pr__nfet_01v8_lvt  2     0.5   9   2}
    mirror   {sky130_fd_pr__pfet_01v8      0.6   0.5   9   4}
    shunt    {sky130_fd_pr__pfet_01v8      2     2     9   2}
    pout     {sky130_fd_pr__pfet_01v8      2     8     18  2}
    rtail    {sky130_fd_pr__nfet_01v8      4     1     1   1}
    rpair    {sky130_fd_pr__nfet_01v8_lvt  5     0.9   1   1}
    rshunt   {sky130_fd_pr__pfet_01v8      2     2     1   1}
    rdiode   {sky130_fd_pr__pfet_01v8      0.6   0.5   1   1}
    rcopy    {sky130_fd_pr__pfet_01v8      0.6   0.5   3   1}
    rnout    {sky130_fd_pr__nfet_01v8      2     1     1   1}
    rcascode {sky130_fd_pr__nfet_01v8_lvt  2     0.5   3   1}
    rpout    {sky130_fd_pr__pfet_01v8      2     8     6   1}
    nswitch  {sky130_fd_pr__nfet_01v8_lvt  0.42  0.15  1   18}
    pswitch  {sky130_fd_pr__pfet_01v8_lvt  0.84  0.35  1   8}
}
# name      w     l
array set capsize {
    load    {2    2}
    sense   {6.4  6.4}
    refresh {5    5}
}

# PITCHES
set track 0.8        ;# bus pitch, m2
set linkpitch 0.8    ;# vertical link pitch, m3
set rowgap 1.2
set left 4.5         ;# first unit of every row
set extent 0.0

# HELPERS
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via {kind x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $kind]
    box [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
    sky130::via${kind}_draw
}

# Ring of a unit of the kit around its origin: half width, lower side and height of the ring's
# centre line.
proc frame {kind fingers} {
    global size
    lassign $size($kind) model w l
    set cell [magic::gencell_makecell sky130::$model w $w l $l nf $fingers guard 1 topc 1 botc 0 full_metal 1]
    lassign [cellname list property $cell FIXED_BBOX] x1 y1 x2 y2
    return [list [expr {$x2 * 0.005}] [expr {$y1 * 0.005}] [expr {($y2 - $y1) * 0.005}]]
}

# One device of the kit with its origin at x y, with or without its own ring.
proc place {name kind x y fingers guard options} {
    global size
    lassign $size($kind) model w l
    set cell [magic::gencell_makecell sky130::$model w $w l $l nf $fingers guard $guard topc 1 botc 0 full_metal 1 {*}$options]
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

# UNITS
# A unit is {name kind gate even odd ?fingers?}: even and odd are the nets of the even and odd
# source/drain strips, counted from the left. A list of nets is taken in turn, so that two
# devices with one gate can share a diffusion. A unit whose gate is "-" is a dummy, tied to the
# ring around it in li.
proc fingers {unit} {
    set count [lindex $unit 5]
    return [expr {$count eq "" ? 1 : $count}]
}

proc strip {unit i} {
    lassign $unit inst kind gate even odd
    set nets [expr {$i % 2 ? $odd : $even}]
    return [lindex $nets [expr {$i / 2 % [llength $nets]}]]
}

# A row is a list of groups: a unit on its own ring, or a list of units that share one ring.
# Units of a shared ring have none of their own. Neighbours whose facing strips carry one net
# share that strip, other neighbours stand a diffusion space apart. Groups abut on their rings.
# Returns the left and right ring sides and the unit centres of every group, from the row's start.
proc arrange {units} {
    global size
    set x 0.0
    set last ""
    set groups {}
    foreach group $units {
        if {[llength [lindex $group 0]] == 1} {set group [list $group]}
        lassign $size([lindex $group 0 1]) model w l
        # Rings of unequal height would overlap in misaligned contacts, so they stand apart
        # and only their bottom sides are joined in li.
        if {$last ne "" && $w != $last} {set x [expr {$x + 0.5}]}
        set last $w
        set left $x
        set centres {}
        set previous ""
        foreach unit $group {
            lassign [frame [lindex $unit 1] [fingers $unit]] half
            if {$previous eq ""} {
                set x [expr {$x + $half}]
            } else {
                set x [expr {$x + ([fingers $previous] + [fingers $unit]) * ($l + 0.29) / 2.0}]
                set shared [expr {[lindex $previous 2] ne "-" && [lindex $unit 2] ne "-" &&
                    [strip $previous [fingers $previous]] eq [strip $unit 0]}]
                if {!$shared} {set x [expr {$x + 0.57}]}   ;# two strip halves and a diffusion space
            }
            lappend centres $x
            set previous $unit
        }
        set x [expr {$x + $half}]
        lappend groups [list $left $x $centres]
    }
    return $groups
}

# Width of a row, as row would place it.
proc span {units} {
    return [lindex [arrange $units] end 1]
}

# ROWS
# Strips leave downwards in m1 to buses below the row, gates upwards to buses above it.
# Rows that share their bus heights give the same height, the tallest unit of either.
proc row {name x y units gates strips rail {height 0}} {
    global size track bus extent drawn
    set start $x
    set top [expr {$y + $height}]
    set users [dict create]
    set placed {}
    set last ""
    foreach group $units layout [arrange $units] {
        lassign $layout left right centres
        set single [expr {[llength [lindex $group 0]] == 1}]
        if {$single} {set group [list $group]}
        if {$last ne "" && $x + $left > $last} {
            rect li [expr {$last - 0.085}] [expr {$y - 0.085}] [expr {$x + $left + 0.085}] [expr {$y + 0.085}]
        }
        set last [expr {$x + $right}]
        foreach unit $group centre $centres {
            lassign $unit inst kind gate
            set fingers [fingers $unit]
            set centre [expr {$x + $centre}]
            lassign [frame $kind $fingers] half low height
            # The strips of the pair and the shunt sources get m1 only at their lower end, where
            # the risers leave, so that drain and source metal do not face each other along the
            # finger. A dummy keeps full strips, since its stubs would fail the m1 area rule.
            set options {}
            if {$kind in {pair shunt} && $gate ne "-"} {set options {viasrc +10 viadrn +10}}
            place $inst $kind $centre [expr {$y - $low}] $fingers $single $options
            if {$gate ne "-"} {incr drawn($kind) $fingers}
            lappend placed [list $unit $centre $height [expr {$x + ($left + $right) / 2.0}]]
            set top [expr {max($top, $y + $height)}]
        }
        # ring of an array, on the centre line that the units' own rings would have
        if {!$single} {
            lassign $size($kind) model
            box [grid [expr {$x + $left}]]um [grid $y]um [grid [expr {$x + $right}]]um [grid [expr {$y + $height}]]um
            if {[string match *pfet* $model]} {sky130::nwell_draw} else {sky130::subconn_guard_draw}
        }
    }
    set right $last
    set extent [expr {max($extent, $right)}]

    # bus heights
    set k 0
    foreach net $gates {
        dict set level g.$net [expr {$top + 0.75 + $k * $track}]
        incr k
    }
    set k 0
    foreach net $strips {
        dict set level $net [expr {$y - 0.75 - $k * $track}]
        incr k
    }

    # strips and gates
    foreach item $placed {
        lassign $item unit centre height middle
        lassign $unit inst kind gate even odd
        set fingers [fingers $unit]
        lassign $size($kind) model w l
        set pitch [expr {$l + 0.29}]
        set bottom [expr {$y + 0.475}]
        set pad [expr {$y + $height - 0.55}]
        for {set i 0} {$i <= $fingers} {incr i} {
            set sx [expr {$centre + ($i - $fingers / 2.0) * $pitch}]
            if {$gate eq "-"} {
                rect li [expr {$sx - 0.085}] $y [expr {$sx + 0.085}] [expr {$bottom + 0.2}]
                continue
            }
            set net [strip $unit $i]
            set ys [dict get $level $net]
            rect m1 [expr {$sx - 0.115}] [expr {$ys - 0.13}] [expr {$sx + 0.115}] [expr {$bottom + 0.2}]
            via 1 $sx $ys
            dict lappend users $net $sx
        }
        if {$gate ne "-" && $even eq $odd && $fingers == 1} {
            rect m1 [expr {$centre - $pitch / 2}] [expr {[dict get $level $even] - 0.18}] [expr {$centre + $pitch / 2}] [expr {[dict get $level $even] + 0.18}]
        }
        if {$fingers > 1} {
            set first [expr {$centre - ($fingers - 1) / 2.0 * $pitch}]
            rect m1 $first [expr {$y + $height - 0.6}] [expr {$first + ($fingers - 1) * $pitch}] [expr {$y + $height - 0.42}]
        }
        for {set i 0} {$i < $fingers} {incr i} {
            set gx [expr {$centre + ($i - ($fingers - 1) / 2.0) * $pitch}]
            if {$gate eq "-"} {
                rect li [expr {$gx - 0.085}] $pad [expr {$gx + 0.085}] [expr {$y + $height}]
                continue
            }
            # A multi-finger unit has its pads joined by an m1 bar, so one riser is enough. It
            # stands at the finger nearest the middle of the ring, which keeps gate buses short.
            set nearest [expr {min($fingers - 1, max(0, round(($middle - $centre) / $pitch + ($fingers - 1) / 2.0)))}]
            if {$fingers > 1 && $i != $nearest} continue
            set yg [dict get $level g.$gate]
            rect m1 [expr {$gx - 0.115}] $pad [expr {$gx + 0.115}] [expr {$yg + 0.13}]
            via 1 $gx $yg
            dict lappend users g.$gate $gx
        }
    }

    # ring ties at both ends
    set yr [dict get $level $rail]
    set shortest [expr {min([lindex $placed 0 2], [lindex $placed end 2])}]
    foreach xr [list $start $right] {
        box [grid [expr {$xr - 0.085}]]um [grid [expr {$y + 0.3}]]um [grid [expr {$xr + 0.085}]]um [grid [expr {$y + $shortest - 0.3}]]um
        sky130::mcon_draw
        rect m1 [expr {$xr - 0.115}] [expr {$yr - 0.13}] [expr {$xr + 0.115}] [expr {$y + 0.6}]
        via 1 $xr $yr
        dict lappend users $rail $xr
    }

    # buses
    # The strip buses of dp and dn are 0.3 um wide, just over a via pad, because their own
    # capacitance to the substrate is most of what they carry.
    dict for {net xs} $users {
        set yb [dict get $level $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        set half [expr {$net in {dp dn} ? 0.15 : 0.2}]
        rect m2 $x1 [expr {$yb - $half}] $x2 [expr {$yb + $half}]
        set bus($name.$net) [list $yb $x1 $x2]
    }
    set bottom [expr {$y - 0.75 - ([llength $strips] - 1) * $track - 0.2}]
    set roof [expr {$top + 0.75 + ([llength $gates] - 1) * $track + 0.2}]
    return [list $bottom $roof $right]
}

# Next row: the strip buses of the new row sit above the roof of the last one.
proc above {roof strips} {
    global track rowgap
    return [expr {$roof + $rowgap + 0.75 + ([llength $strips] - 1) * $track + 0.2}]
}

# LINKS
# A vertical m3 wire at x joins the buses named, each widened to reach it.
# A number in the list is the height of a via3 from a capacitor wire in m4.
proc link {net x keys} {
    global bus
    set ys {}
    foreach key $keys {
        if {[string is double $key]} {
            via 3 $x $key
            lappend ys $key
            continue
        }
        lassign $bus($key) yb x1 x2
        if {$x < $x1 + 0.2} {rect m2 [expr {$x - 0.2}] [expr {$yb - 0.2}] $x2 [expr {$yb + 0.2}]}
        if {$x > $x2 - 0.2} {rect m2 $x1 [expr {$yb - 0.2}] [expr {$x + 0.2}] [expr {$yb + 0.2}]}
        # The via2 pad would stick out of a narrow bus and leave notches next to via1 pads.
        if {$net in {dp dn}} {rect m2 [expr {$x - 0.5}] [expr {$yb - 0.2}] [expr {$x + 0.5}] [expr {$yb + 0.2}]}
        via 2 $x $yb
        lappend ys $yb
    }
    rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# Two buses of one net at one height, end to end.
proc bridge {first second} {
    global bus
    lassign $bus($first) yb x1 x2
    lassign $bus($second) - x3 x4
    rect m2 [expr {min($x1, $x3)}] [expr {$yb - 0.2}] [expr {max($x2, $x4)}] [expr {$yb + 0.2}]
}

proc pin {net key} {
    global bus
    lassign $bus($key) yb x1 x2
    box [grid $x1]um [grid [expr {$yb - 0.2}]]um [grid [expr {$x1 + 0.4}]]um [grid [expr {$yb + 0.2}]]um
    label $net c m2
}

# CAPACITORS
# Lower left corner of the m3 plate at x y, mirrored so that the kit's via strip of the bottom
# plate is on the left. The top plate leaves upwards and then left in m4, the bottom plate
# leaves left from the strip. Returns where both wires start.
proc cap {name kind x y} {
    global capsize
    lassign $capsize($kind) w l
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    select cell $name
    sideways
    select clear
    set ytop [expr {$y + $l + 1.2}]
    set xt [expr {$x + 1.66 + $w / 2.0}]
    rect m4 [expr {$xt - 0.2}] [expr {$y + $l / 2.0}] [expr {$xt + 0.2}] [expr {$ytop + 0.2}]
    set ybot [expr {$y + 0.2 + $l / 2.0}]
    return [list $ytop $xt $ybot [expr {$x + 0.5}]]
}

# The same, not mirrored: the via strip is on the right, and both wires leave at the middle
# height of the plate, the top plate's to the left and the bottom plate's to the right.
proc plate {name kind x y} {
    global capsize
    lassign $capsize($kind) w l
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    set middle [expr {$y + 0.2 + $l / 2.0}]
    return [list $middle [expr {$x + 0.2 + $w / 2.0}] $middle [expr {$x + $w + 1.6}]]
}

proc capwire {y x1 x2} {
    rect m4 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

# START
drc off
snap internal
file mkdir build/layout
cd build/layout
load dsm_ota
box 0 0 0 0

# Rows from the bottom: NMOS outputs, CMFB switches, input pair, shunt sources, mirror, PMOS
# outputs and their replica. The pair, the shunt sources and the mirror are neighbours, so dp
# and dn stay short.

# N2: NMOS OUTPUTS, CASCODES AND REPLICA
# The replica branch stands at the left, next to the VBN link, and the output arrays at the right,
# next to the links, so that the gate buses of ngp and ngn stay short. m4p and m4n share one
# diffusion on their VSS strips, fingers in the order ABBAAB, centroids a third of a finger
# apart. The cascodes stand in ABBA units of four and five fingers like the pair. m4r and mcr
# are one finger of m4 and three of mcp, each between dummies like the fingers they copy.
set units {
    {mtr rtail VBN VSS rs} {m1r rpair VCMI rs rt}
    {{drnl nout -} {m4r rnout vbnr VSS cr} {drnr nout -}}
    {{drcl cascode -} {mcr rcascode VCMO cr vbnr 3} {drcr cascode -}}
    {
        {dcl cascode -}
        {mcp_0 cascode VCMO OUTP cp 4}
        {mcn_1 cascode VCMO cn OUTN 5}
        {mcn_2 cascode VCMO OUTN cn 4}
        {mcp_3 cascode VCMO OUTP cp 5}
        {dcr cascode -}
    }
    {
        {dol nout -}
        {m4p_0 nout ngp cp VSS}
        {m4n_1 nout ngn VSS cn 2}
        {m4p_2 nout ngp VSS cp 2}
        {m4n_3 nout ngn VSS cn}
        {dor nout -}
    }
}
set strips {VSS cp cn OUTP OUTN rs rt cr vbnr}
set gates {ngp VCMI ngn VBN vbnr VCMO}
set y [above 0 $strips]
set height [lindex [frame rpair 1] 2]
lassign [row N2 $left $y $units $gates $strips VSS $height] bottom roof right
set roof [expr {$roof + 1.0}]

# N3 AND P3: CMFB SWITCHES
# Side by side on one set of bus heights: a net that both rows use shares one bus.
set units {}
foreach {n out r g ng} {1 OUTP rpp gpp ngp 2 OUTN rnp gnp ngp 3 OUTP rpn gpn ngn 4 OUTN rnn gnn ngn} {
    set m [expr {$n + 4}]
    lappend units [list s${n}n nswitch PH1 $out $r] [list s${m}n nswitch PH2 $r VCMO]
    lappend units [list g$n nswitch PH1 $ng $g] [list g$m nswitch PH2 $g vbnr]
}
lappend units {gd1 nswitch PH1B ngp ngp} {gd2 nswitch PH1B ngn ngn}
set strips {VSS VDD OUTP OUTN VCMO vbnr ngp ngn rpp rnp rpn rnn gpp gnp gpn gnn}
set gates {PH1 PH2 PH1B PH2B}
set y [expr {[above $roof $strips] + 1.0}]
set height [lindex [frame pswitch 1] 2]
lassign [row N3 $left $y $units $gates $strips VSS $height] bottom roof right

set units {}
foreach {n out r} {1 OUTP rpp 2 OUTN rnp 3 OUTP rpn 4 OUTN rnn} {
    set m [expr {$n + 4}]
    lappend units [list s${n}p pswitch PH1B $out $r] [list s${m}p pswitch PH2B $r VCMO]
}
lassign [row P3 [expr {$right + 3.0}] $y $units $gates $strips VDD $height] base roof switches
set roof [expr {$roof + 1.0}]

# N1: TAIL AND INPUT PAIR
# ABBA in units of four and five fingers inside one ring. The inner units share their tail
# strips, and m1p_0 stands a diffusion space from m1n_1, whose drain strip faces it. The two
# centroids are 0.8 fingers apart, since nine fingers a side cannot share one on a line.
set units {
    {mt tail VBN VSS tail 18}
    {
        {dpl pair -}
        {m1p_0 pair INP tail dp 4}
        {m1n_1 pair INN dn tail 5}
        {m1n_2 pair INN tail dn 4}
        {m1p_3 pair INP tail dp 5}
        {dpr pair -}
    }
}
set strips {VSS dn tail dp}
lassign [row N1 $left [above $roof $strips] $units {VBN INP INN} $strips VSS] bottom roof

# The shunt and mirror arrays are centred over the pair, so that all buses of dp and dn
# share one span and their links stay inside it.
set centre [expr {([lindex $bus(N1.dp) 1] + [lindex $bus(N1.dn) 2]) / 2.0}]

# P2: SHUNT SOURCES AND THEIR REPLICA
# msp and msn share one diffusion of 18 fingers, inside one ring with its dummies. Their
# drains alternate on the even strips and the centroids are 1/9 of a finger apart.
set units {{{dsl shunt -} {ms shunt VBSH {dp dn} VDD 18} {dsr shunt -}}}
set start [expr {$centre - [span $units] / 2.0}]
lappend units {msr rshunt VBSH VDD rt}
set strips {dp VDD dn rt}
lassign [row P2 $start [above $roof $strips] $units {VBSH} $strips VDD] bottom roof

# P1: MIRROR DIODES AND COPIES
# The diode and the copy of one side share units of nine fingers. The four units stand in
# ABBA order inside one ring, the right two drawn as mirror images of the left two, so both
# sides share one centroid. The dp units share their middle VDD strip and alternate their
# drains, which puts diode and copy 0.1 fingers apart. The dn units take their drains in
# pairs, the best order for units a diffusion space from their neighbours, which puts diode
# and copy 0.5 fingers apart. The dn side is outside because dp has the longer buses in N1.
# dp takes the nearest strip bus. It spans only the inner units, so no drain riser of either
# node crosses the other node's bus.
set units {{
    {dml mirror -}
    {mn_0 mirror dn {dn OUTN OUTN dn dn} VDD 9}
    {mp_1 mirror dp {dp OUTP} VDD 9}
    {mp_2 mirror dp VDD {OUTP dp} 9}
    {mn_3 mirror dn VDD {OUTN OUTN dn dn OUTN} 9}
    {dmr mirror -}
}}
set start [expr {$centre - [span $units] / 2.0}]
lappend units {m2r rdiode rt VDD rt} {m3r rcopy rt VDD vbnr 3}
set strips {dp VDD dn rt OUTP vbnr OUTN}
lassign [row P1 $start [above $roof $strips] $units {dp rt dn} $strips VDD] bottom roof

# P5: PMOS OUTPUT SOURCES
# Six rows of six, in a checkerboard: both centroids sit at the centre of the array.
set strips {VDD OUTP OUTN}
set outputs {}
for {set r 0} {$r < 6} {incr r} {
    set units [list [list dpl$r pout -]]
    for {set c 0} {$c < 6} {incr c} {
        if {($r + $c) % 2} {
            lappend units [list m5n_${r}_$c pout VBSH VDD OUTN]
        } else {
            lappend units [list m5p_${r}_$c pout VBSH VDD OUTP]
        }
    }
    lappend units [list dpr$r pout -]
    lassign [row P5$r $left [above $roof $strips] $units {VBSH} $strips VDD] bottom roof right
    lappend outputs P5$r
}
set width $extent

# R5: PMOS OUTPUT REPLICA
# m5r in six units of the array, between dummies, on the array's top row.
set units {{drl pout -}}
for {set c 0} {$c < 6} {incr c} {
    lappend units [list m5r_$c rpout VBSH VDD vbnr]
}
lappend units {drr pout -}
lassign [row R5 $left [above $roof {VDD vbnr}] $units {VBSH} {VDD vbnr} VDD] bottom roof

# CMFB CAPACITORS
# One column right of the links, from 10 um below the lowest switch bus upwards, where the rows
# leave room, with every terminal wired left in m4 to its link. Its top then lies below the
# level-shift capacitors, whose wires take the ngp and ngn links up to the P5 rows anyway, so
# the sense capacitors add no length to them.
set column {
    crpp refresh rpp gpp  crnp refresh rnp gnp  crpn refresh rpn gpn  crnn refresh rnn gnn
    ccpp sense OUTP ngp  ccnp sense OUTN ngp  ccpn sense OUTP ngn  ccnn sense OUTN ngn
}
set xc [expr {$width - [lindex $capsize(sense) 0] - 1.86}]
set yc [expr {$base - 10.0}]
set wires {}
foreach {name kind top bottom} $column {
    lassign [cap x$name $kind $xc $yc] ytop xtop ybot xstrip
    lappend wires [list $top $ytop $xtop] [list $bottom $ybot $xstrip]
    set yc [expr {$ytop + 1.4}]
}
set xlink [expr {$switches + 2.0}]

# LINKS
# left of the rows
link VSS 1.0 {N1.VSS N2.VSS N3.VSS}
link VDD 0.0 [concat {P3.VDD P2.VDD P1.VDD} [lmap row $outputs {set row $row.VDD}] R5.VDD]
link VBN 2.0 {N1.g.VBN N2.g.VBN}
link VBSH 3.0 [concat {P2.g.VBSH} [lmap row $outputs {set row $row.g.VBSH}] R5.g.VBSH]
bridge N3.VCMO P3.VCMO
bridge N3.g.PH1B P3.g.PH1B

# between the switches and the capacitors
set plan {
    vbnr  {N2.vbnr N2.g.vbnr N3.vbnr P1.vbnr}
    dp    {N1.dp P2.dp P1.dp P1.g.dp}
    rt    {N2.rt P2.rt P1.rt P1.g.rt}
    dn    {N1.dn P2.dn P1.dn P1.g.dn}
    ngn   {N2.g.ngn N3.ngn}
    OUTN  {N2.OUTN N3.OUTN P3.OUTN P1.OUTN}
    ngp   {N2.g.ngp N3.ngp}
    OUTP  {N2.OUTP N3.OUTP P3.OUTP P1.OUTP}
    rpp   {N3.rpp P3.rpp}
    gpp   {N3.gpp}
    rnp   {N3.rnp P3.rnp}
    gnp   {N3.gnp}
    rpn   {N3.rpn P3.rpn}
    gpn   {N3.gpn}
    rnn   {N3.rnn P3.rnn}
    gnn   {N3.gnn}
    VCMO  {N2.g.VCMO N3.VCMO}
}
# ngp and ngn keep a free track on either side, because coupling to the neighbouring links is
# a large part of their wiring.
set x $xlink
foreach {net keys} $plan {
    if {$net in {dp dn}} continue
    if {$net in {ngp ngn}} {set x [expr {$x + $linkpitch}]}
    set linkx($net) $x
    set x [expr {$x + $linkpitch}]
    if {$net in {ngp ngn}} {set x [expr {$x + $linkpitch}]}
}
set spare $x

# dp and dn links
# Each stands inside the span that its own buses share, so no bus reaches beyond its array.
# The span of dp is the short gate bus in the middle of the mirror. dn is 2.4 um right of dp.
foreach net {dp dn} {
    set lo($net) 0.0
    set hi($net) $width
    foreach key [dict get $plan $net] {
        lassign $bus($key) yb x1 x2
        set lo($net) [expr {max($lo($net), $x1 + 0.2)}]
        set hi($net) [expr {min($hi($net), $x2 - 0.2)}]
    }
}
set linkx(dp) [expr {($lo(dp) + $hi(dp)) / 2.0}]
set linkx(dn) [expr {min($hi(dn), $linkx(dp) + 2.4)}]

# level-shift capacitors
# clsn and clsp stand one above the other over the first P5 rows, just right of the dn link,
# so that the wires of dp and dn stay a few um long. A MIM plate keeps 1.2 um from other m3.
set x [expr {$linkx(dn) + 1.4}]
set y [expr {[lindex $bus(P1.g.dn) 0] + 0.7}]
foreach {name top bottom} {clsn dn ngn clsp dp ngp} {
    lassign [plate x$name load $x $y] ytop xtop ybot xstrip
    lappend wires [list $top $ytop $xtop] [list $bottom $ybot $xstrip]
    set y [expr {$y + [lindex $capsize(load) 1] + 1.6}]
}

foreach row $outputs {
    lappend keys_OUTP $row.OUTP
    lappend keys_OUTN $row.OUTN
}
dict set plan OUTP [concat [dict get $plan OUTP] $keys_OUTP]
dict set plan OUTN [concat [dict get $plan OUTN] $keys_OUTN]

# capacitor wires
foreach wire $wires {
    lassign $wire net y x
    set xend $linkx($net)
    capwire $y $x $xend
    dict lappend plan $net $y
}
dict for {net keys} $plan {
    link $net $linkx($net) $keys
}

# The replica row takes vbnr from P1 on a link of its own, right of the others, because the
# vbnr link would cross the dn bus of P1 on its way up.
link vbnr $spare {P1.vbnr R5.vbnr}

# PORTS
set n 1
foreach {net key} {
    VDD P3.VDD  VSS N1.VSS  INP N1.g.INP  INN N1.g.INN  OUTP N2.OUTP  OUTN N2.OUTN
    VCMO N3.VCMO  VCMI N2.g.VCMI  VBN N1.g.VBN  VBSH P2.g.VBSH
    PH1 N3.g.PH1  PH1B N3.g.PH1B  PH2 N3.g.PH2  PH2B P3.g.PH2B
} {
    pin $net $key
    port make $n
    incr n
}

# inner nets that the trim bench reads
foreach {net key} {dp P2.dp  dn P2.dn  rt P2.rt  ngp N3.ngp  ngn N3.ngn} {
    pin $net $key
}

# CHECK
# Every device of the table is drawn with all its fingers.
foreach {kind spec} [array get size] {
    lassign $spec model w l fingers devices
    if {$drawn($kind) != $fingers * $devices} {
        error "$kind: $drawn($kind) fingers drawn, the table gives $devices x $fingers"
    }
}

# SAVE
select top cell
writeall force
gds write dsm_ota
quit -noprompt
