# SETUP

drc off
units internal
snap internal
cellname rename (UNNAMED) {{ cell }}

set grid [expr {round(1.0 / [cif scale out])}]
set contact [dict get $sky130::ruleset contact_size]
set surround [dict get $sky130::ruleset diff_surround]
# Metal1 on a contact reaches 0.03 um past it across and 0.06 um along.
set half_strip [expr {$contact / 2.0 + 0.03}]
set parked 0

array set size [list \
    hold [list {{ hold.model }} {{ hold.w }} {{ hold.l }} 1] \
    pair [list {{ pair.model }} {{ pair.w }} {{ pair.l }} {{ pair.fingers }}] \
    tail [list {{ tail.model }} {{ tail.w }} {{ tail.l }} {{ tail.fingers }}] \
    load [list {{ load.model }} {{ load.w }} {{ load.l }} {{ load.fingers }}] \
    source [list {{ source.model }} {{ source.w }} {{ source.l }} {{ source.fingers }}] \
    az_switch [list {{ az_switch.model }} {{ az_switch.w }} {{ az_switch.l }} {{ az_switch.fingers }}] \
    switch_n [list {{ switch_n.model }} {{ switch_n.w }} {{ switch_n.l }} {{ switch_n.fingers }}] \
    switch_p [list {{ switch_p.model }} {{ switch_p.w }} {{ switch_p.l }} {{ switch_p.fingers }}] \
    logic_n [list {{ logic_n.model }} {{ logic_n.w }} {{ logic_n.l }} {{ logic_n.fingers }}] \
    logic_p [list {{ logic_p.model }} {{ logic_p.w }} {{ logic_p.l }} {{ logic_p.fingers }}] \
]

# PAINT

proc to_grid {value} {
    return [expr {round($value * $::grid)}]
}

proc rectangle {layer x1 y1 x2 y2} {
    box values [to_grid [expr {min($x1, $x2)}]] [to_grid [expr {min($y1, $y2)}]] [to_grid [expr {max($x1, $x2)}]] [to_grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y width {height {}}} {
    if {$height eq {}} {set height $width}
    set w [expr {$width / 2.0}]
    set h [expr {$height / 2.0}]
    rectangle $layer [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
}

array set width {m1 0.23 m2 0.2 m3 0.4 m4 0.6}

# A path of horizontal and vertical segments through the points given.
proc track {layer args} {
    set half [expr {$::width($layer) / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq {}} break
        rectangle $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc via {level x y} {
    switch $level {
        1 {pad m1 $x $y 0.32; pad m2 $x $y 0.32; pad via1 $x $y 0.26}
        2 {pad m2 $x $y 0.38; pad m3 $x $y 0.5; pad via2 $x $y 0.28}
        3 {pad m3 $x $y 0.5; pad m4 $x $y 0.5; pad via3 $x $y 0.32}
    }
}

proc stack {x y from to} {
    for {set level [expr {$from + 1}]} {$level <= $to} {incr level} {
        via $level $x $y
    }
}

proc label_net {name layer x y {port 0}} {
    pad $layer $x $y 0.3
    label $name c $layer
    if {$port} {port make $port}
}

proc tap_row {kind x1 x2 y} {
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cut [expr {$kind eq "n" ? "nsc" : "psc"}]
    set x1 [expr {$x1 + 0.3}]
    set x2 [expr {$x2 - 0.3}]
    rectangle $diffusion $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rectangle li [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.3} {set x [expr {$x + 0.5}]} {
        pad $cut $x $y 0.17
        pad mcon $x $y 0.17
    }
}

proc rail {x1 x2 y} {
    rectangle m1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
}

# DEVICES

# Stops before the GDS is written, so the caller sees the message.
proc fail {message} {
    puts stderr "layout: $message"
    quit -noprompt
}

# Each device is drawn away from the cell and measured there: contacts and gate
# contacts relative to the corner of its diffusion.
proc device {name key gate {flip 0}} {
    global devices parked grid surround contact
    lassign $::size($key) model w l fingers
    set kind [string index [string map {sky130_fd_pr__ {}} $model] 0]
    set x [to_grid [expr {$parked * 40.0}]]
    box values $x [to_grid -400] $x [to_grid -400]
    incr parked
    magic::gencell sky130::$model $name w $w l $l nf $fingers m 1 guard 0 \
        topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}]
    select cell $name
    if {$flip} {sideways}
    select cell $name
    set bbox [box values]
    select clear
    select area ${kind}diffc
    lassign [lmap value [select bbox] {expr {$value / double($grid)}}] contact_left contact_bottom contact_right contact_top
    select clear
    box values {*}$bbox
    select area pc
    lassign [lmap value [select bbox] {expr {$value / double($grid)}}] gate_left gate_bottom gate_right gate_top
    select clear
    if {$gate_bottom < $contact_top && $gate_top > $contact_bottom} {
        fail "$name: $fingers fingers of length $l need gate contacts on both sides, which this floorplan can't wire"
    }
    set left [expr {$contact_left - $surround}]
    set bottom [expr {$contact_bottom - $surround}]
    set devices($name,fingers) $fingers
    set devices($name,flip) $flip
    set devices($name,corner) [list [expr {[lindex $bbox 0] / double($grid) - $left}] [expr {[lindex $bbox 1] / double($grid) - $bottom}]]
    set devices($name,size) [list [expr {$contact_right - $contact_left + 2 * $surround}] [expr {$contact_top - $contact_bottom + 2 * $surround}]]
    set devices($name,gate) [list [expr {($gate_bottom + $gate_top) / 2.0 - $bottom}] \
        [expr {$gate_left - $left - 0.06}] [expr {$gate_right - $left + 0.06}]]
    set devices($name,pitch) [expr {($contact_right - $contact_left - $contact) / $fingers}]
}

proc device_width {name} {
    return [lindex $::devices($name,size) 0]
}

proc device_height {name} {
    return [lindex $::devices($name,size) 1]
}

# Puts the lower left corner of the diffusion at x y.
proc place {name x y} {
    global devices
    lassign $devices($name,corner) dx dy
    select cell $name
    move to [to_grid [expr {$x + $dx}]] [to_grid [expr {$y + $dy}]]
    select clear
    set devices($name,at) [list $x $y]
}

proc place_centred {name x y} {
    place $name [expr {$x - [device_width $name] / 2.0}] $y
}

proc left {name} {lindex $::devices($name,at) 0}
proc bottom {name} {lindex $::devices($name,at) 1}
proc right {name} {expr {[left $name] + [device_width $name]}}
proc top {name} {expr {[bottom $name] + [device_height $name]}}
proc middle_y {name} {expr {[bottom $name] + [device_height $name] / 2.0}}

# Contact centres from the diffusion's left edge; drains are the even ones counted from the unflipped left.
proc offsets {name {role all}} {
    global devices surround contact
    set fingers $devices($name,fingers)
    set found {}
    for {set j 0} {$j <= $fingers} {incr j} {
        set k [expr {$devices($name,flip) ? $fingers - $j : $j}]
        if {$role eq "all" || ($role eq "drain") == ($k % 2 == 0)} {
            lappend found [expr {$surround + $contact / 2.0 + $j * $devices($name,pitch)}]
        }
    }
    return $found
}

proc stripes {name {role all}} {
    set found {}
    foreach offset [offsets $name $role] {
        lappend found [expr {[left $name] + $offset}]
    }
    return $found
}

# The middle gate, where a via clears the contacts on either side.
proc gate_x {name} {
    global devices
    expr {[lindex [stripes $name] 0] + ($devices($name,fingers) / 2 + 0.5) * $devices($name,pitch)}
}

proc gate_y {name} {expr {[bottom $name] + [lindex $::devices($name,gate) 0]}}

# Joins the gate contacts on metal1, stretched to reach each x given.
proc gate_strap {name args} {
    lassign $::devices($name,gate) - from to
    set from [expr {[left $name] + $from}]
    set to [expr {[left $name] + $to}]
    foreach x $args {
        set from [expr {min($from, $x - $::half_strip)}]
        set to [expr {max($to, $x + $::half_strip)}]
    }
    set y [gate_y $name]
    rectangle m1 $from [expr {$y - $::half_strip}] $to [expr {$y + $::half_strip}]
}

# Runs the metal1 over contacts of a role out of the diffusion to height y.
proc extend {name role y {xs {}}} {
    if {$xs eq {}} {set xs [stripes $name $role]}
    foreach x $xs {
        set from [expr {$y > [top $name] ? [top $name] - 0.2 : [bottom $name] + 0.2}]
        rectangle m1 [expr {$x - $::half_strip}] $from [expr {$x + $::half_strip}] $y
    }
}

# Via1 on each contact of a role at height y, joined on metal2 to any x given.
proc strap {name role y args} {
    set xs [stripes $name $role]
    foreach x $xs {via 1 $x $y}
    set xs [concat $xs $args]
    track m2 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

foreach {name key gate flip} {
    inv_sample_n logic_n bottom 1
    inv_sample_p logic_p top 1
    sw_vin_n switch_n top 1
    sw_vin_p switch_p bottom 1
    sw_ramp_n switch_n top 0
    sw_ramp_p switch_p bottom 0
    inv_convert_n logic_n bottom 0
    inv_convert_p logic_p top 0
    inv_az_n logic_n bottom 0
    inv_az_p logic_p top 0
    inv_out_n logic_n bottom 0
    inv_out_p logic_p top 0
    load_diode load top 0
    load_mirror load top 0
    sink load top 0
    az_top az_switch bottom 0
    pair_top pair top 0
    tail tail bottom 0
    pair_ref pair top 0
    az_ref az_switch bottom 1
    source source bottom 0
} {
    device $name $key $gate $flip
}

foreach name {hold ref} {
    set x [to_grid [expr {$parked * 40.0}]]
    box values $x [to_grid -400] $x [to_grid -400]
    incr parked
    lassign $size(hold) model w l
    magic::gencell sky130::$model $name w $w l $l
}

# FLOORPLAN

select cell hold
lassign [box values] x1 y1 x2 y2
set cap_width [expr {($x2 - $x1) / double($grid)}]
set cap_height [expr {($y2 - $y1) / double($grid)}]

set cap_gap 1.5
set hold_x 1.3
set ref_x [expr {$hold_x + $cap_width + $cap_gap}]
set middle [expr {$ref_x - $cap_gap / 2.0}]
set bot_x 0.5
set vss_x [expr {$ref_x + $cap_width + 0.5}]
set vdda_x [expr {$vss_x + 1.0}]
set cell_width [expr {$vdda_x + 0.5}]

proc tallest {args} {
    set most 0
    foreach key $args {
        set most [expr {max($most, [lindex $::size($key) 1])}]
    }
    return $most
}

proc column_width {n p} {
    expr {max([device_width $n], [device_width $p])}
}

# Bottom up: vdda rail, digital p row, digital n row, vss rail, loads, a channel,
# analog p row, second vdda rail, capacitors.
set rail_low 0.45
set digital_p [expr {$rail_low + 1.25}]
set digital_p_top [expr {$digital_p + [tallest logic_p switch_p]}]
set digital_n_bottom [expr {$digital_p_top + 1.8}]
set digital_n [expr {$digital_n_bottom + [tallest logic_n switch_n]}]
set digital_gap [expr {($digital_p_top + $digital_n_bottom) / 2.0}]
set digital_well [expr {$digital_p_top + 0.6}]
set rail_vss [expr {$digital_n + 0.97}]

set load_bottom [expr {$rail_vss + 0.85}]
set load_gate [expr {$load_bottom + [lindex $devices(load_diode,gate) 0]}]
set az_line [expr {$load_gate + 0.9}]
set analog_p [expr {$load_gate + 1.9}]
set analog_well [expr {$analog_p - 0.9}]
set shared [expr {min([device_height pair_top], [device_height tail])}]
set drain_line [expr {$analog_p + $shared * 0.25}]
set tail_line [expr {$analog_p + $shared * 0.75}]
set pair_gate [expr {$analog_p + [lindex $devices(pair_top,gate) 0]}]
set rail_high [expr {max($pair_gate + 0.85, $analog_p + [tallest pair tail source] + 0.7)}]
set analog_well_top [expr {$rail_high + 0.6}]
set cap_y [expr {max($pair_gate + 2.2, $rail_high + 1.0)}]

# PLACEMENT

place_centred tail $middle $analog_p
place pair_top [expr {[left tail] - 1.0 - [device_width pair_top]}] $analog_p
place pair_ref [expr {[right tail] + 1.0}] $analog_p
place az_top [expr {[left pair_top] - 1.2 - [device_width az_top]}] [expr {$drain_line - [device_height az_top] / 2.0}]
place az_ref [expr {[right pair_ref] + 1.2}] [expr {$drain_line - [device_height az_ref] / 2.0}]
place source [expr {[right az_ref] + 1.5}] $analog_p

# Each load sits with its first drain under the drain line that comes down to it.
set d1_x [lindex [stripes pair_top drain] 0]
set d2_x [lindex [stripes pair_ref drain] 0]
set o2_x [lindex [stripes source drain] 0]
foreach {name x} [list load_diode $d1_x load_mirror $d2_x sink $o2_x] {
    place $name [expr {$x - [lindex [offsets $name drain] 0]}] $load_bottom
}

# Inverters put their input 0.5 um beyond the diffusion, on the side away from the output.
set column_sample [expr {1.9 + [column_width inv_sample_n inv_sample_p] / 2.0}]
set column_vin [expr {$column_sample + 1.9 + ([column_width inv_sample_n inv_sample_p] + [column_width sw_vin_n sw_vin_p]) / 2.0}]
set column_ramp [expr {$column_vin + 1.5 + ([column_width sw_vin_n sw_vin_p] + [column_width sw_ramp_n sw_ramp_p]) / 2.0}]
set column_convert [expr {$column_ramp + 1.9 + ([column_width sw_ramp_n sw_ramp_p] + [column_width inv_convert_n inv_convert_p]) / 2.0}]
set column_out [expr {$o2_x - 0.5 - [column_width inv_out_n inv_out_p] / 2.0}]
set column_az [expr {$column_out - 1.9 - ([column_width inv_out_n inv_out_p] + [column_width inv_az_n inv_az_p]) / 2.0}]

foreach {column n p} {
    column_sample inv_sample_n inv_sample_p
    column_vin sw_vin_n sw_vin_p
    column_ramp sw_ramp_n sw_ramp_p
    column_convert inv_convert_n inv_convert_p
    column_az inv_az_n inv_az_p
    column_out inv_out_n inv_out_p
} {
    place_centred $p [set $column] $digital_p
    place_centred $n [set $column] [expr {$digital_n - [device_height $n]}]
}

# The hold capacitor is flipped to bring its bottom plate contact to the cell's edge.
select cell hold
sideways
move to [to_grid $hold_x] [to_grid $cap_y]
select cell ref
move to [to_grid $ref_x] [to_grid $cap_y]
select clear

# WELLS AND TAPS

rectangle nwell 0 0 $cell_width $digital_well
rectangle nwell 0 $analog_well $cell_width $analog_well_top
tap_row n 0 $cell_width $rail_low
tap_row p 0 $cell_width $rail_vss
tap_row n 0 $cell_width $rail_high
rail 0 $cell_width $rail_low
rail 0 $cell_width $rail_vss
rail 0 $cell_width $rail_high

# DIGITAL CELLS

# An inverter with its gates joined across the gap; returns the output and input x.
proc inverter {n p output} {
    global digital_gap rail_low rail_vss
    gate_strap $n
    gate_strap $p
    track m1 [gate_x $p] [gate_y $p] [gate_x $p] $digital_gap [gate_x $n] $digital_gap [gate_x $n] [gate_y $n]
    extend $p source $rail_low
    extend $n source $rail_vss
    set drains [stripes $p drain]
    set out [expr {$output eq "left" ? [lindex $drains 0] : [lindex $drains end]}]
    strap $p drain [middle_y $p] $out
    strap $n drain [middle_y $n] $out
    track m2 $out [middle_y $p] $out [middle_y $n]
    if {$output eq "left"} {
        set in [expr {max([right $n], [right $p]) + 0.5}]
    } else {
        set in [expr {min([left $n], [left $p]) - 0.5}]
    }
    track m1 [gate_x $n] $digital_gap $in $digital_gap
    via 1 $in $digital_gap
    return [list $out $in]
}

# A transmission gate: contacts run straight across the gap, gates face the rails.
proc transmission {n p} {
    global digital_gap
    foreach xp [stripes $p] xn [stripes $n] {
        track m1 $xp [expr {[top $p] - 0.2}] $xp $digital_gap $xn $digital_gap $xn [expr {[bottom $n] + 0.2}]
    }
}

lassign [inverter inv_sample_n inv_sample_p right] sample_b_x sample_x
lassign [inverter inv_convert_n inv_convert_p left] convert_b_x convert_x
lassign [inverter inv_az_n inv_az_p left] az_x az_in_x
lassign [inverter inv_out_n inv_out_p left] out_x
transmission sw_vin_n sw_vin_p
transmission sw_ramp_n sw_ramp_p

# SWITCH PHASES

set x [expr {[left sw_vin_p] - 0.3}]
gate_strap sw_vin_p $x
via 1 $x [gate_y sw_vin_p]
track m2 $sample_b_x [middle_y inv_sample_p] $sample_b_x [gate_y sw_vin_p] $x [gate_y sw_vin_p]

set x [expr {[left sw_vin_n] - 0.3}]
gate_strap sw_vin_n $x
via 1 $x [gate_y sw_vin_n]
track m2 $sample_x 0.1 $sample_x [gate_y sw_vin_n] $x [gate_y sw_vin_n]

set x [expr {[right sw_ramp_p] + 0.3}]
gate_strap sw_ramp_p $x
via 1 $x [gate_y sw_ramp_p]
track m2 $convert_b_x [middle_y inv_convert_p] $convert_b_x [gate_y sw_ramp_p] $x [gate_y sw_ramp_p]

set x [expr {[right sw_ramp_n] + 0.3}]
gate_strap sw_ramp_n $x
via 1 $x [gate_y sw_ramp_n]
track m2 $convert_x 0.1 $convert_x [gate_y sw_ramp_n] $x [gate_y sw_ramp_n]

track m2 $az_in_x $digital_gap $az_in_x 0.1

# BOTTOM PLATE

set vin_x [lindex [stripes sw_vin_p drain] end]
strap sw_vin_p drain [middle_y sw_vin_p]
track m2 $vin_x [middle_y sw_vin_p] $vin_x 0.1

set ramp_x [lindex [stripes sw_ramp_p drain] 0]
strap sw_ramp_p drain [middle_y sw_ramp_p]
track m2 $ramp_x [middle_y sw_ramp_p] $ramp_x 0.1

foreach x [concat [stripes sw_vin_p source] [stripes sw_ramp_p source]] {
    stack $x $digital_gap 0 2
}
set bot_right [lindex [stripes sw_ramp_p source] end]
track m3 $bot_right $digital_gap $bot_x $digital_gap $bot_x [expr {$cap_y + 1.0}] [expr {$hold_x - 0.1}] [expr {$cap_y + 1.0}]

# AUTO-ZERO

gate_strap az_top
gate_strap az_ref
foreach name {az_top az_ref} {
    track m1 [gate_x $name] [gate_y $name] [gate_x $name] $az_line
    via 1 [gate_x $name] $az_line
}
track m2 [gate_x az_top] $az_line [expr {max([gate_x az_ref], $az_x)}] $az_line
via 2 $az_x $digital_gap
track m3 $az_x $digital_gap $az_x $az_line
via 2 $az_x $az_line

# PREAMPLIFIER

gate_strap pair_top {*}[stripes az_top drain]
gate_strap pair_ref {*}[stripes az_ref drain]
extend az_top drain $pair_gate
extend az_ref drain $pair_gate

strap pair_top drain $drain_line {*}[stripes az_top source]
strap az_top source $drain_line
strap pair_ref drain $drain_line {*}[stripes az_ref source]
strap az_ref source $drain_line

strap pair_top source $tail_line
strap pair_ref source $tail_line
strap tail drain $tail_line
track m2 [lindex [stripes pair_top source] 0] $tail_line [lindex [stripes pair_ref source] end] $tail_line

gate_strap tail
gate_strap source
extend tail source $rail_high
extend source source $rail_high
via 1 [gate_x tail] [gate_y tail]
via 1 [gate_x source] [gate_y source]
track m2 [gate_x tail] [gate_y tail] [gate_x source] [gate_y tail] [gate_x source] [gate_y source]
track m2 [gate_x source] [gate_y tail] [expr {$cell_width - 0.1}] [gate_y tail]

foreach {name x} [list load_diode $d1_x load_mirror $d2_x] {
    via 2 $x $drain_line
    track m3 $x $drain_line $x [middle_y $name]
    strap $name drain [middle_y $name]
    via 2 $x [middle_y $name]
    extend $name source $rail_vss
}
extend load_diode drain $load_gate $d1_x
gate_strap load_diode $d1_x [gate_x load_mirror]
gate_strap load_mirror

# SECOND STAGE AND OUTPUT

strap source drain [middle_y source]
via 2 $o2_x [middle_y source]
strap sink drain [middle_y sink]
via 2 $o2_x [middle_y sink]
via 2 $o2_x $digital_gap
track m3 $o2_x [middle_y source] $o2_x $digital_gap
extend sink source $rail_vss

gate_strap sink
via 1 [gate_x sink] [gate_y sink]
track m2 $d2_x [middle_y load_mirror] $d2_x [gate_y sink] [gate_x sink] [gate_y sink]

track m2 $out_x [middle_y inv_out_p] $out_x 0.1

# CAPACITORS

# The two top plates come down at mirrored places.
set top_x [gate_x pair_top]
set ref_plate_x [expr {2 * $middle - $top_x}]
foreach x [list $top_x $ref_plate_x] {
    stack $x $pair_gate 0 3
    track m4 $x $pair_gate $x [expr {$cap_y + 2.0}]
}

rectangle m3 [expr {$vss_x - 0.3}] $rail_vss [expr {$vss_x + 0.3}] [expr {$cap_y + 1.5}]
rectangle m3 [expr {$ref_x + $cap_width - 0.1}] $cap_y [expr {$vss_x + 0.3}] [expr {$cap_y + 1.5}]
stack $vss_x $rail_vss 0 2
rectangle m3 [expr {$vdda_x - 0.3}] $rail_low [expr {$vdda_x + 0.3}] $rail_high
stack $vdda_x $rail_low 0 2
stack $vdda_x $rail_high 0 2

# PINS AND LABELS

label_net vin m2 $vin_x 0.15 1
label_net ramp m2 $ramp_x 0.15 2
label_net vbp m2 [expr {$cell_width - 0.15}] [gate_y tail] 3
label_net sample m2 $sample_x 0.15 4
label_net az m2 $az_in_x 0.15 5
label_net convert m2 $convert_x 0.15 6
label_net out m2 $out_x 0.15 7
label_net vdda m1 0.15 $rail_low 8
label_net vss m1 0.15 $rail_vss 9

label_net top m4 $top_x [expr {$cap_y - 0.5}]
label_net ref m4 $ref_plate_x [expr {$cap_y - 0.5}]
label_net bot m3 $bot_x [expr {$cap_y - 1.0}]
label_net d1 m2 [lindex [stripes pair_top drain] end] $drain_line
label_net d2 m2 [lindex [stripes pair_ref drain] end] $drain_line
label_net tail m2 $middle $tail_line
label_net o2 m3 $o2_x [expr {[middle_y source] - 1.0}]

# OUTPUT

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "{{ cell }}: %.3f x %.3f um, lower left corner at %.3f %.3f" [expr {($x2 - $x1) / double($grid)}] \
    [expr {($y2 - $y1) / double($grid)}] [expr {$x1 / double($grid)}] [expr {$y1 / double($grid)}]]
gds write {{ gds }}
quit -noprompt
