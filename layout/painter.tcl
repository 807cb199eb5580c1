# hadra cell painter

source [file join [file dirname [info script]] rules.tcl]

namespace eval hadra {
    variable cell    ""
    variable width   0.0
    variable gates   {}
    variable grid    0.005
}

# Format a length for Magic
proc hadra::um {value} {
    return [format "%.3fum" $value]
}

# Snap a length to the manufacturing grid
proc hadra::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

# Paint one rectangle
proc hadra::rect {type x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "hadra: empty $type rectangle $x1 $y1 $x2 $y2"
    }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $type
}

# Format a length in um without trailing zeros
proc hadra::show {value} {
    set text [string trimright [format "%.3f" $value] 0]
    return [string trimright $text .]
}

# Fold a device group into fingers
#
# Returns the finger widths. A group wider than wmax is split into
# n = ceil(w / wmax) fingers that differ by one grid step at most, the
# wider ones first. A finger under the model bin is refused, because the
# combined models hold no bin below it, and so is a width off the grid,
# which no split could sum to.
proc hadra::fold {group w wmax} {
    variable grid
    set min $::hadra::rules::finger_min
    if {![string is double -strict $w] || $w <= 0} {
        error "hadra: group $group: width '$w' is not a positive number"
    }
    set steps [expr {round($w / $grid)}]
    if {abs($steps * $grid - $w) > 1e-6} {
        error "hadra: group $group: width $w um is off the $grid um grid"
    }
    set most [expr {int(floor($wmax / $grid + 1e-6))}]
    if {$most < 1} {
        error "hadra: group $group: finger limit '$wmax' is under one grid step"
    }
    set n [expr {($steps + $most - 1) / $most}]

    # spread the remainder one grid step a finger
    set each [expr {$steps / $n}]
    set extra [expr {$steps % $n}]
    if {$each * $grid < $min - 1e-6} {
        error [format "hadra: group %s: finger %s um (%s um in %d) is under the %s um model bin" \
            $group [show [expr {$each * $grid}]] [show $w] $n [show $min]]
    }
    set widths {}
    for {set i 0} {$i < $n} {incr i} {
        lappend widths [snap [expr {($each + ($i < $extra)) * $grid}]]
    }
    return $widths
}

# Check a whole width vector before anything is painted
#
# groups is a dict of group name to {row n|p fingers N}, where fingers is
# the count that the generator draws; sizes is the width vector. Returns a
# dict of group name to finger widths.
proc hadra::plan {groups sizes} {
    set fingers [dict create]
    dict for {group info} $groups {
        if {![dict exists $sizes $group]} {
            error "hadra: group $group is missing from the width vector"
        }
        set entry [dict get $sizes $group]
        if {![dict exists $entry w]} {
            error "hadra: group $group has no width"
        }
        set row [dict get $info row]
        set wmax [expr {$row eq "n" ? $::hadra::rules::nfet_max : $::hadra::rules::pfet_max}]
        set widths [fold $group [dict get $entry w] $wmax]
        if {[dict exists $info fingers] && [llength $widths] != [dict get $info fingers]} {
            error [format "hadra: group %s: %s um folds into %d fingers, and the generator draws %d" \
                $group [show [dict get $entry w]] [llength $widths] [dict get $info fingers]]
        }
        dict set fingers $group $widths
    }
    foreach group [dict keys $sizes] {
        if {![dict exists $groups $group]} {
            error "hadra: the width vector names $group, which the cell does not have"
        }
    }
    return $fingers
}

# Return the pull-up flavour of a group
proc hadra::flavour {sizes group} {
    set entry [dict get $sizes $group]
    if {[dict exists $entry flavour]} {
        return [dict get $entry flavour]
    }
    return pfet_01v8
}

# Return the y span of a device row
#
# half 0 is the lower row of the pair and half 1 the upper one. nfets
# sit next to VGND at the outer edges, pfets next to VPWR in the middle.
proc hadra::span {half row w} {
    set h $::hadra::rules::half_h
    set top [expr {2 * $h}]
    switch -- $half,$row {
        0,n {set y1 $::hadra::rules::ndiff_rail; set y2 [expr {$y1 + $w}]}
        0,p {set y2 [expr {$h - $::hadra::rules::pdiff_rail}]; set y1 [expr {$y2 - $w}]}
        1,p {set y1 [expr {$h + $::hadra::rules::pdiff_rail}]; set y2 [expr {$y1 + $w}]}
        1,n {set y2 [expr {$top - $::hadra::rules::ndiff_rail}]; set y1 [expr {$y2 - $w}]}
        default {error "hadra: no row $row in half $half"}
    }
    return [list [snap $y1] [snap $y2]]
}

# Return the y centre of the poly contact channel of a half
#
# The channel lies between the widest nfet finger and its pfet row, with
# the poly contact kept its rule distance from the nfet diffusion.
proc hadra::channel {half} {
    set y [expr {$::hadra::rules::ndiff_rail + $::hadra::rules::nfet_max \
        + $::hadra::rules::pc_diff + $::hadra::rules::licon / 2.0}]
    if {$half == 1} {
        set y [expr {$::hadra::rules::cell_h - $y}]
    }
    return [snap $y]
}

# Return the y of the li1 track that runs through the channel of a half
#
# Li along the channel is centred on this track, so that a pin drawn there
# holds a square on a crossing. The poly contacts stay on the channel
# centre, because moving them onto the track brings them under 0.235 um
# from a 1.00 um pfet (licon.9 with psdm.5a). The track must lie close
# enough to the centre that its li stays inside the li of a poly contact,
# which is what keep clears the slots from.
proc hadra::lane {half} {
    namespace upvar ::hadra::rules track_y0 y0 track_y_pitch pitch li_w wide \
        licon cut li_licon_1d lienc
    set centre [channel $half]
    set y [snap [expr {$y0 + round(($centre - $y0) / $pitch) * $pitch}]]
    if {abs($y - $centre) + $wide / 2 > $cut / 2 + $lienc + 1e-6} {
        error "hadra: the li1 track at $y um is too far from the channel at $centre um"
    }
    return $y
}

# Start a cell of nsites double-height sites
#
# A logic cell takes the kit's implant frame and labels its wells as VPB
# and VNB; a tap cell draws its own implants and ties both wells to the
# rails. The supply ports take port indices from vgnd upward (VGND, VNB,
# VPB, VPWR), so that with the signal pins every port is numbered in the
# schematic's alphabetical order.
proc hadra::frame {name nsites {kind logic} {vgnd 3}} {
    variable cell
    variable width
    variable gates
    namespace upvar ::hadra::rules site_w site_w cell_h cell_h half_h half_h

    set cell $name
    set width [snap [expr {$nsites * $site_w}]]
    set gates {}
    load $name -silent
    tech unlock scpfet
    select top cell
    erase
    property FIXED_BBOX [units_list [list 0 0 $width $cell_h]]
    property LEFclass CORE
    property LEFsite hadra_dbl
    property LEFsymmetry "X Y"
    property MASKHINTS_STDCELL [units_list [list 0 0 $width $cell_h]]

    # rails
    set m1 $::hadra::rules::rail_m1_half
    set li $::hadra::rules::rail_li_half
    foreach y [list 0.0 $half_h $cell_h] {
        rect metal1 0 [expr {$y - $m1}] $width [expr {$y + $m1}]
        rect locali 0 [expr {$y - $li}] $width [expr {$y + $li}]
        for {set k 0} {$k < $nsites} {incr k} {
            set x [expr {$::hadra::rules::rail_mcon_x0 + $k * $site_w}]
            rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }

    # one n-well under both pull-up rows
    set ext $::hadra::rules::nwell_ext
    set y0 $::hadra::rules::nwell_y0
    rect nwell [expr {-$ext}] $y0 [expr {$width + $ext}] [expr {$cell_h - $y0}]

    # substrate under the pull-down rows, for the body label
    rect pwell 0 0 $width [expr {$y0 - 0.29}]
    rect pwell 0 [expr {$cell_h - $y0 + 0.29}] $width $cell_h

    # supply labels
    set xl [expr {$::hadra::rules::rail_mcon_x0 + $site_w / 2}]
    if {$kind eq "tap"} {
        set xl 0.05
    }
    label_port VGND metal1 $xl 0.0 inout ground $vgnd abutment
    label_port VGND metal1 $xl $cell_h inout ground $vgnd abutment
    label_port VPWR metal1 $xl $half_h inout power [expr {$vgnd + 3}] abutment
    if {$kind eq "tap"} {
        property LEFclass "CORE WELLTAP"
        return
    }
    label_port VPB nwell 0.1 [expr {$y0 + 0.1}] inout power [expr {$vgnd + 2}]
    label_port VNB pwell $xl 0.2 inout ground [expr {$vgnd + 1}]

    # implants across the full width, as the kit's frame draws them
    set out $::hadra::rules::nsdm_out
    set nin $::hadra::rules::nsdm_in
    set pin $::hadra::rules::psdm_in
    property MASKHINTS_NSDM [units_list [list \
        0 [expr {-$out}] $width $nin \
        0 [expr {$cell_h - $nin}] $width [expr {$cell_h + $out}]]]
    property MASKHINTS_PSDM [units_list [list 0 $pin $width [expr {$cell_h - $pin}]]]
}

# Convert a list of um values to the units of a cell property
#
# Magic 8.3 reads FIXED_BBOX and mask hints of a new cell in lambda
# (0.01 um), not in the internal units that box takes.
proc hadra::units_list {values} {
    set out {}
    foreach v $values {
        lappend out [expr {round($v / 0.01)}]
    }
    return [join $out " "]
}

# Place a port label on a point
#
# A rail port takes shape abutment, which LEF writes as SHAPE ABUTMENT,
# as the kit's cells mark their rails.
proc hadra::label_port {name layer x y class use index {shape ""}} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
    port class $class
    port use $use
    if {$shape ne ""} {
        port shape $shape
    }
}

# Refuse a point that is not an li1 track crossing
proc hadra::crossing {x y} {
    namespace upvar ::hadra::rules track_x0 x0 track_x_pitch px track_y0 y0 track_y_pitch py
    foreach {value origin pitch axis} [list $x $x0 $px x $y $y0 $py y] {
        set k [expr {round(($value - $origin) / $pitch)}]
        if {abs($origin + $k * $pitch - $value) > 1e-6} {
            error "hadra: $axis = $value um is off the li1 tracks ($origin + $pitch k)"
        }
    }
}

# Place a signal pin on li1 at a routing-track crossing
proc hadra::pin {name x y class index} {
    crossing $x $y
    label_port $name locali $x $y $class signal $index
}

# Paint a vertical poly line
proc hadra::poly {x y1 y2} {
    set half [expr {$::hadra::rules::poly_w / 2}]
    rect poly [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Paint one gate finger with its source and drain overhangs
#
# The gate itself is recorded and painted by finish, after the poly,
# so that the device takes the flavour of its group.
proc hadra::gate {half row x w type} {
    variable gates
    lassign [span $half $row $w] y1 y2
    set half_l [expr {$::hadra::rules::gate_l / 2}]
    set ext [expr {$half_l + $::hadra::rules::poly_overhang}]
    set diff [expr {$row eq "n" ? "ndiff" : "pdiff"}]
    rect $diff [expr {$x - $ext}] $y1 [expr {$x + $ext}] $y2
    lappend gates [list $type [expr {$x - $half_l}] $y1 [expr {$x + $half_l}] $y2]
    return [list $y1 $y2]
}

# Return the Magic device type of a group
proc hadra::fet_type {row flavour} {
    if {$row eq "n"} {
        return nfetlvt
    }
    switch -- $flavour {
        pfet_01v8     {return scpfet}
        pfet_01v8_lvt {return pfetlvt}
        default {error "hadra: unknown pull-up flavour $flavour"}
    }
}

# Return the y range that slot li keeps to
#
# Slot li stays its spacing clear of the li rail beside the row and of
# the pads in the channel; straps that reach either are drawn apart.
proc hadra::keep {half row} {
    namespace upvar ::hadra::rules licon licon li_licon_1d lienc li_space space \
        rail_li_half rail half_h h cell_h top
    set cy [channel $half]
    set clear [expr {$licon / 2 + $lienc + $space}]
    set near [expr {$rail + $space}]
    switch -- $half,$row {
        0,n {return [list $near [expr {$cy - $clear}]]}
        0,p {return [list [expr {$cy + $clear}] [expr {$h - $near}]]}
        1,p {return [list [expr {$h + $near}] [expr {$cy - $clear}]]}
        1,n {return [list [expr {$cy + $clear}] [expr {$top - $near}]]}
    }
    error "hadra: no row $row in half $half"
}

# Return the cut count and the lowest cut edge of a slot
#
# The cuts stay inside the diffusion and their li clear of the rail and
# the channel. A slot that holds no cut is refused.
proc hadra::cuts {half row x w} {
    namespace upvar ::hadra::rules licon licon licon_space space \
        diff_licon_1d enc1 li_licon_1d lienc
    lassign [span $half $row $w] y1 y2
    lassign [keep $half $row] k1 k2
    set c1 [expr {max($y1 + $enc1, $k1 + $lienc)}]
    set c2 [expr {min($y2 - $enc1, $k2 - $lienc)}]
    set n [expr {int(floor(($c2 - $c1 + $space) / ($licon + $space) + 1e-6))}]
    if {$n < 1} {
        error "hadra: slot at $x in row $half$row is too narrow for a contact"
    }
    set stack [expr {$n * $licon + ($n - 1) * $space}]
    return [list $n [snap [expr {($c1 + $c2 - $stack) / 2}]]]
}

# Paint a contacted source or drain slot and its li strap
#
# w is the narrower of the two neighbouring fingers. Returns the y span of
# the li strap.
proc hadra::slot {half row x w} {
    namespace upvar ::hadra::rules licon licon licon_space space \
        diff_licon enc li_licon_1d lienc
    lassign [span $half $row $w] y1 y2
    set diff [expr {$row eq "n" ? "ndiff" : "pdiff"}]
    set cut [expr {$row eq "n" ? "ndc" : "pdc"}]
    set hc [expr {$licon / 2}]
    rect $diff [expr {$x - $hc - $enc}] $y1 [expr {$x + $hc + $enc}] $y2

    lassign [cuts $half $row $x $w] n base
    set stack [expr {$n * $licon + ($n - 1) * $space}]
    for {set i 0} {$i < $n} {incr i} {
        set cy [expr {$base + $i * ($licon + $space)}]
        rect $cut [expr {$x - $hc}] $cy [expr {$x + $hc}] [expr {$cy + $licon}]
    }
    set ly1 [snap [expr {$base - $lienc}]]
    set ly2 [snap [expr {$base + $stack + $lienc}]]
    rect locali [expr {$x - $hc}] $ly1 [expr {$x + $hc}] $ly2
    return [list $ly1 $ly2]
}

# Paint a vertical li strap
proc hadra::strap {x y1 y2} {
    set hw [expr {$::hadra::rules::li_w / 2}]
    rect locali [expr {$x - $hw}] [expr {min($y1, $y2)}] [expr {$x + $hw}] [expr {max($y1, $y2)}]
}

# Paint an li rectangle
proc hadra::li {x1 y1 x2 y2} {
    rect locali $x1 $y1 $x2 $y2
}

# Paint a met1 rectangle
proc hadra::m1 {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
}

# Paint an mcon with its met1 pad, the longer side along x
proc hadra::mcon {x y} {
    namespace upvar ::hadra::rules mcon cut m1_mcon enc m1_mcon_1d enc1
    set hc [expr {$cut / 2}]
    rect viali [expr {$x - $hc}] [expr {$y - $hc}] [expr {$x + $hc}] [expr {$y + $hc}]
    rect metal1 [expr {$x - $hc - $enc1}] [expr {$y - $hc - $enc}] \
        [expr {$x + $hc + $enc1}] [expr {$y + $hc + $enc}]
}

# Paint a met1 wire along x through mcons at x1 and x2
proc hadra::m1_wire {x1 x2 y} {
    namespace upvar ::hadra::rules mcon cut m1_mcon enc m1_mcon_1d enc1
    set hc [expr {$cut / 2}]
    mcon $x1 $y
    mcon $x2 $y
    rect metal1 [expr {min($x1, $x2) - $hc - $enc1}] [expr {$y - $hc - $enc}] \
        [expr {max($x1, $x2) + $hc + $enc1}] [expr {$y + $hc + $enc}]
}

# Paint a poly contact with its poly and li pads
#
# The contact sits at (x, y) and its poly pad reaches the gate line at gx.
# The li pad takes its longer enclosure along dir (x or y).
proc hadra::pcon {x y gx {dir x}} {
    namespace upvar ::hadra::rules licon cut poly_licon enc poly_licon_1d enc1 \
        li_licon_1d lienc poly_w pw
    set hc [expr {$cut / 2}]
    rect pc [expr {$x - $hc}] [expr {$y - $hc}] [expr {$x + $hc}] [expr {$y + $hc}]
    set px1 [expr {min($x - $hc - $enc, $gx - $pw / 2)}]
    set px2 [expr {max($x + $hc + $enc, $gx + $pw / 2)}]
    rect poly $px1 [expr {$y - $hc - $enc1}] $px2 [expr {$y + $hc + $enc1}]
    if {$dir eq "x"} {
        li [expr {$x - $hc - $lienc}] [expr {$y - $hc}] [expr {$x + $hc + $lienc}] [expr {$y + $hc}]
    } else {
        li [expr {$x - $hc}] [expr {$y - $hc - $lienc}] [expr {$x + $hc}] [expr {$y + $hc + $lienc}]
    }
}

# Refuse an lvt gate whose lvtn comes too near a cell edge
#
# Magic draws lvtn 0.18 um round each lvt gate, and that lvtn must stay
# lvtn_edge inside the left and right edges and lvtn_end inside the top
# and bottom ones.
proc hadra::lvtn_clear {type x1 y1 x2 y2 width} {
    namespace upvar ::hadra::rules lvtn_grow grow lvtn_edge edge lvtn_end end cell_h top
    set sides [list \
        left   [expr {$x1 - $grow - $edge}] \
        right  [expr {$width - $edge - $x2 - $grow}] \
        bottom [expr {$y1 - $grow - $end}] \
        top    [expr {$top - $end - $y2 - $grow}]]
    foreach {side room} $sides {
        if {$room < -1e-6} {
            error [format "hadra: lvtn of the %s gate at %.3f %.3f comes %.3f um too near the %s edge" \
                $type $x1 $y1 [expr {-$room}] $side]
        }
    }
}

# Paint the recorded gates in their flavour
proc hadra::finish {} {
    variable gates
    variable width
    foreach g $gates {
        lassign $g type x1 y1 x2 y2
        if {$type in {nfetlvt pfetlvt}} {
            lvtn_clear $type $x1 $y1 $x2 $y2 $width
        }
        rect $type $x1 $y1 $x2 $y2
    }
    select top cell
    box values 0 0 0 0
}

# Take the NOWIREEXTENSIONATPIN line out of a LEF file
#
# Magic 8.3 writes NOWIREEXTENSIONATPIN ON into the header of every LEF,
# and lef write has no option that leaves it out. LEF 5.6 made the
# statement obsolete, so OpenROAD warns on every file that holds it.
proc hadra::drop_wire_extension {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set kept [lsearch -all -inline -not -regexp $lines {^\s*NOWIREEXTENSIONATPIN\s}]
    set channel [open $path w]
    puts -nonewline $channel [join $kept \n]
    close $channel
}

# Write the GDS, the .mag and the LEF of the current cell
proc hadra::write {gds_dir mag_dir lef_dir} {
    variable cell
    foreach dir [list $gds_dir $mag_dir $lef_dir] {
        file mkdir $dir
    }
    set gds [file normalize [file join $gds_dir $cell.gds]]
    gds write $gds
    set lef [file join $lef_dir $cell.lef]
    lef write $lef
    drop_wire_extension $lef

    # Save the .mag as a read-only view of the GDS. Magic 8.3 keeps mask
    # hints for GDS output but writes none into a .mag, so a .mag saved
    # from the painted cell would lose the implant frame.
    load hadra_scratch -silent
    cellname delete $cell
    gds readonly true
    gds read $gds
    load $cell -silent
    set here [pwd]
    cd $mag_dir
    save $cell
    cd $here
}
