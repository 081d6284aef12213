# error_amp layout: kit device generators with hand-placed wiring
# Run from the project root; writes build/layout/error_amp.gds.

file mkdir build/layout
cd build/layout
load error_amp -silent

# drawing helpers, all in um
proc um {value} {
    return "[format %.3f $value]um"
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hline {layer y x1 x2 {width 0.5}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 {width 0.6}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# m1 down to li on a guard ring, up to m2
proc ring_tap {x y} {
    via1 $x $y
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# device placement
# The generator's w is one finger's width. Each device is placed by the left edge of
# its outline and its centre height, and its geometry is kept for the wiring below.
proc device {name model w l nf left centre args} {
    global dev
    set p [sky130::sky130_fd_pr__${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    foreach {key value} $args {
        dict set p $key $value
    }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$p
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width [magic::i2u [expr {$x2 - $x1}]]
    set height [magic::i2u [expr {$y2 - $y1}]]
    move to [um $left] [um [expr {$centre - $height / 2.0}]]
    select clear
    set pmos [string match pfet* $model]
    set dev($name) [dict create x [expr {$left + $width / 2.0}] y $centre w $w l $l nf $nf \
        halfwidth [expr {$width / 2.0}] halfheight [expr {$height / 2.0}] \
        pad [expr {$w / 2.0 + ($pmos ? 0.32 : 0.275)}] ring [expr {$pmos ? 0.475 : 0.33}]]
    return [expr {$left + $width}]
}

proc stripe_x {name k} {
    global dev
    set d $dev($name)
    return [expr {[dict get $d x] + ($k - [dict get $d nf] / 2.0) * ([dict get $d l] + 0.29)}]
}

proc gate_x {name j} {
    global dev
    set d $dev($name)
    return [expr {[dict get $d x] + ($j - ([dict get $d nf] - 1) / 2.0) * ([dict get $d l] + 0.29)}]
}

# height of the m1 gate bar above (side 1) or below (side -1) a device
proc bar_y {name side} {
    global dev
    set d $dev($name)
    return [expr {[dict get $d y] + $side * ([dict get $d pad] + 0.48)}]
}

# even stripes to the first net, odd ones to the second, each by via1 on its track
proc strap {name nets tracks} {
    global dev
    set d $dev($name)
    for {set k 0} {$k <= [dict get $d nf]} {incr k} {
        set net [lindex $nets [expr {$k % 2}]]
        via1 [stripe_x $name $k] [expr {[dict get $d y] + [dict get $tracks $net]}]
    }
}

# every gate pad on one side joined to the bar there
proc gates {name side} {
    global dev
    set d $dev($name)
    set pad [expr {[dict get $d y] + $side * [dict get $d pad]}]
    set bar [bar_y $name $side]
    for {set j 0} {$j < [dict get $d nf]} {incr j} {
        set x [gate_x $name $j]
        rect metal1 [expr {$x - 0.2}] [expr {min($pad, $bar)}] [expr {$x + 0.2}] [expr {max($pad, $bar)}]
    }
}

# the device's own guard ring tapped on both sides at one track
proc ring {name offset} {
    global dev
    set d $dev($name)
    set reach [expr {[dict get $d halfwidth] - [dict get $d ring]}]
    set y [expr {[dict get $d y] + $offset}]
    ring_tap [expr {[dict get $d x] - $reach}] $y
    ring_tap [expr {[dict get $d x] + $reach}] $y
}

# a trunk of the left-hand bus down to a track, or through m2 to an m1 bar
proc drop {net y {bar 0}} {
    global trunk
    if {$bar} {
        via1 $trunk($net) $y
    }
    via2 $trunk($net) $y
}

proc centre {name} {
    global dev
    return [dict get $dev($name) x]
}

# floorplan
set bus 108.0
set rows [expr {$bus + 17.0}]
set trunk_nets {REFERENCE INP GND VIN MIRROR OUT DIODE_LEFT DIODE_RIGHT FOLD_LEFT FOLD}
set i 0
foreach net $trunk_nets {
    set trunk($net) [expr {$bus + 0.8 + 1.6 * $i}]
    incr i
}
set y_sink 0.0
set y_cascode 15.0
set y_pair_low 30.8
set y_pair_high 43.77
set y_mirror 59.75
set y_filter 29.5

# folding sinks and their diodes, interdigitated
set tracks_sink {GND 4.8 FOLD_LEFT 2.4 FOLD 0.0 DIODE_LEFT -2.4 DIODE_RIGHT -4.8}
set x $rows
foreach {name nf drain side} {
    sink_left_a 2 FOLD_LEFT 1 sink_right_a 2 FOLD -1 diode_left 1 DIODE_LEFT 1
    diode_right 1 DIODE_RIGHT -1 sink_right_b 2 FOLD -1 sink_left_b 2 FOLD_LEFT 1
} {
    set x [expr {[device $name nfet_g5v0d10v5 12 1.5 $nf $x $y_sink] + 0.5}]
    strap $name [list GND $drain] $tracks_sink
    gates $name $side
    ring $name 4.8
}
set sink_end [expr {$x - 0.5}]
foreach {net offset} $tracks_sink {
    hline metal2 [expr {$y_sink + $offset}] $trunk($net) $sink_end
}
hline metal1 [bar_y sink_left_a 1] $trunk(DIODE_LEFT) $sink_end 0.3
hline metal1 [bar_y sink_left_a -1] $trunk(DIODE_RIGHT) $sink_end 0.3

# NMOS cascodes, left against right
set tracks_cascode {GND 4.0 MIRROR 2.0 FOLD_LEFT 0.0 OUT -2.0 FOLD -4.0}
set x $rows
foreach {name nets} {
    cascode_left_a {FOLD_LEFT MIRROR} cascode_right_a {FOLD OUT}
    cascode_right_b {FOLD OUT} cascode_left_b {FOLD_LEFT MIRROR}
} {
    set x [expr {[device $name nfet_g5v0d10v5 10 1.5 3 $x $y_cascode] + 0.5}]
    strap $name $nets $tracks_cascode
    gates $name 1
    ring $name 4.0
}
set cascode_end [expr {$x - 0.5}]

# cascode bias, gates aligned with the cascodes' pads
set y_bias [expr {$y_cascode + 3.5}]
set tracks_bias {GND 0.5 CASCODE_N 1.3 CASCODE_P 1.3}
set x [expr {[device cascode_n_diode nfet_g5v0d10v5 3 2 2 $x $y_bias] + 0.5}]
set bias_end [device cascode_p_sink nfet_g5v0d10v5 3 2 1 $x $y_bias]
foreach {name drain} {cascode_n_diode CASCODE_N cascode_p_sink CASCODE_P} {
    strap $name [list GND $drain] $tracks_bias
    gates $name 1
    ring $name [dict get $tracks_bias GND]
}
set x [stripe_x cascode_n_diode 1]
set y_cascode_n [bar_y cascode_left_a 1]
via1 $x $y_cascode_n
vline metal2 $x [expr {$y_bias + 1.14}] [expr {$y_cascode_n + 0.16}] 0.26
foreach {net offset} $tracks_cascode {
    hline metal2 [expr {$y_cascode + $offset}] $trunk($net) $cascode_end
}
hline metal2 [expr {$y_cascode + 4.0}] $trunk(GND) $bias_end

# input pair, common centroid in two rows with a dummy at each end
# Each input's halves and both inputs share the array's centre, and each input has one
# unit at each end of the array, so edge effects are shared too.
set tracks_pair {TAIL 4.0 FOLD_LEFT 2.0 DIODE_RIGHT 0.0 FOLD -2.0 DIODE_LEFT -4.0}
foreach {row y units} [list \
    low $y_pair_low {inp_fold FOLD_LEFT 1 inn_fold FOLD -1 inp_cross DIODE_RIGHT 1 inn_cross DIODE_LEFT -1} \
    high $y_pair_high {inn_cross DIODE_LEFT -1 inp_cross DIODE_RIGHT 1 inn_fold FOLD -1 inp_fold FOLD_LEFT 1}] {
    set x [device dummy_${row}_left pfet_g5v0d10v5 10 1 1 $rows $y]
    foreach {unit drain side} $units {
        set x [device ${unit}_$row pfet_g5v0d10v5 10 1 5 $x $y]
        strap ${unit}_$row [list TAIL $drain] $tracks_pair
        gates ${unit}_$row $side
        ring ${unit}_$row 4.0
    }
    set last [device dummy_${row}_right pfet_g5v0d10v5 10 1 1 $x $y]
    foreach name [list dummy_${row}_left dummy_${row}_right] {
        strap $name {TAIL TAIL} $tracks_pair
        ring $name 4.0
        set pad [expr {$y + [dict get $dev($name) pad]}]
        via1 [centre $name] $pad
        rect metal2 [expr {[centre $name] - 0.2}] [expr {$y + 4.0}] [expr {[centre $name] + 0.2}] [expr {$pad + 0.16}]
    }
    foreach {net offset} [lrange $tracks_pair 2 end] {
        hline metal2 [expr {$y + $offset}] $trunk($net) [expr {$last - 1.0}]
    }
    hline metal1 [bar_y dummy_${row}_left 1] $trunk(INP) $last 0.3
    hline metal1 [bar_y dummy_${row}_left -1] $trunk(REFERENCE) $last 0.3
}

# output mirror and PMOS cascodes, each cascode in a well on its own source
set tracks_mirror {VIN 4.0 SOURCE_LEFT 2.0 SOURCE_RIGHT 0.0 MIRROR -2.0 OUT -4.0}
set x [expr {[device cascode_p_left pfet_g5v0d10v5 10 4 1 $rows $y_mirror] + 3.0}]
set x [device mirror_left pfet_g5v0d10v5 10 3 1 $x $y_mirror]
set x [expr {[device mirror_right pfet_g5v0d10v5 10 3 1 $x $y_mirror] + 3.0}]
set mirror_end [device cascode_p_right pfet_g5v0d10v5 10 4 1 $x $y_mirror]
foreach {name nets side well} {
    cascode_p_left {SOURCE_LEFT MIRROR} 1 SOURCE_LEFT mirror_left {VIN SOURCE_LEFT} -1 VIN
    mirror_right {VIN SOURCE_RIGHT} -1 VIN cascode_p_right {SOURCE_RIGHT OUT} 1 SOURCE_RIGHT
} {
    strap $name $nets $tracks_mirror
    gates $name $side
    ring $name [dict get $tracks_mirror $well]
}
foreach {net offset} $tracks_mirror {
    set from [expr {[info exists trunk($net)] ? $trunk($net) : $rows}]
    hline metal2 [expr {$y_mirror + $offset}] $from [expr {$net eq "VIN" ? $mirror_end + 10.0 : $mirror_end}]
}
hline metal1 [bar_y mirror_left -1] $trunk(MIRROR) [expr {[stripe_x mirror_right 1] + 0.5}] 0.3

# current reference, tail and cascode biases, one unit size in one row
# The PMOS cascode diode is centred on the VIN track to line its ring up with the row's.
set tracks_tail {VIN 1.5 IAMP 0.5 TAIL -0.5 CASCODE_N -1.5}
set tail_start [expr {$mirror_end + 3.0}]
set x [device reference pfet_g5v0d10v5 4 4 1 $tail_start $y_mirror]
set x [device tail pfet_g5v0d10v5 4 4 2 $x $y_mirror]
set x [device bias pfet_g5v0d10v5 4 4 1 $x $y_mirror]
set y_pdiode [expr {$y_mirror + [dict get $tracks_tail VIN]}]
set tail_end [device cascode_p_diode pfet_g5v0d10v5 1 8 1 $x $y_pdiode]
foreach {name drain} {reference IAMP tail TAIL bias CASCODE_N} {
    strap $name [list VIN $drain] $tracks_tail
    gates $name 1
    ring $name [dict get $tracks_tail VIN]
}
via1 [stripe_x cascode_p_diode 0] $y_pdiode
ring_tap [expr {[centre cascode_p_diode] - [dict get $dev(cascode_p_diode) halfwidth] + 0.475}] $y_pdiode

# VIN of the reference group up to the mirror's VIN track
set x_vin [centre reference]
hline metal2 $y_pdiode $tail_start [centre cascode_p_diode]
vline metal3 $x_vin $y_pdiode [expr {$y_mirror + 4.0}]
via2 $x_vin $y_pdiode
via2 $x_vin [expr {$y_mirror + 4.0}]

# right-hand trunks
set x_cascode_p [stripe_x cascode_p_diode 1]
set x_iamp [expr {$tail_end + 1.5}]
set x_tail [expr {$tail_end + 3.1}]
set x_cascode_n [expr {$tail_end + 4.7}]

# PMOS cascode bias diode: drain to gate, then to the cascode gates and the sink
via1 $x_cascode_p $y_pdiode
set pad [expr {$y_pdiode + [dict get $dev(cascode_p_diode) pad]}]
via1 [expr {$x_cascode_p - 0.65}] $pad
rect metal2 [expr {$x_cascode_p - 0.78}] [expr {$y_pdiode - 0.16}] [expr {$x_cascode_p + 0.25}] [expr {$pad + 0.16}]
via2 $x_cascode_p [expr {$y_pdiode + 0.3}]
set y_cascode_p [bar_y cascode_p_left 1]
hline metal1 $y_cascode_p [stripe_x cascode_p_left 0] [expr {$x_cascode_p + 0.3}] 0.3
via1 $x_cascode_p $y_cascode_p
via2 $x_cascode_p $y_cascode_p
set y_psink [expr {$y_bias + [dict get $tracks_bias CASCODE_P]}]
hline metal2 $y_psink [stripe_x cascode_p_sink 1] [expr {$x_cascode_p + 0.3}] 0.32
via2 $x_cascode_p $y_psink
vline metal3 $x_cascode_p $y_psink $y_cascode_p

# IAMP: reference diode and the three gates
set y_iamp [expr {$y_mirror + [dict get $tracks_tail IAMP]}]
set y_iamp_bar [bar_y reference 1]
hline metal1 $y_iamp_bar [stripe_x reference 0] [expr {$x_iamp + 0.3}] 0.3
hline metal2 $y_iamp $tail_start [expr {$x_iamp + 0.3}]
via1 $x_iamp $y_iamp_bar
via2 $x_iamp $y_iamp_bar
via2 $x_iamp $y_iamp
vline metal3 $x_iamp $y_iamp $y_iamp_bar

# TAIL: tail drain to the pair's source tracks and wells
set y_tail [expr {$y_mirror + [dict get $tracks_tail TAIL]}]
hline metal2 $y_tail $tail_start [expr {$x_tail + 0.3}]
via2 $x_tail $y_tail
foreach y [list $y_pair_low $y_pair_high] {
    hline metal2 [expr {$y + 4.0}] [expr {$rows + 0.3}] [expr {$x_tail + 0.3}]
    via2 $x_tail [expr {$y + 4.0}]
}
vline metal3 $x_tail [expr {$y_pair_low + 4.0}] $y_tail

# CASCODE_N: bias drain down to the diode and the NMOS cascode gates
set y_bias_drain [expr {$y_mirror + [dict get $tracks_tail CASCODE_N]}]
hline metal2 $y_bias_drain [expr {[stripe_x bias 1] - 0.3}] [expr {$x_cascode_n + 0.3}]
via2 $x_cascode_n $y_bias_drain
hline metal1 $y_cascode_n $rows [expr {$x_cascode_n + 0.3}] 0.3
via1 $x_cascode_n $y_cascode_n
via2 $x_cascode_n $y_cascode_n
vline metal3 $x_cascode_n $y_cascode_n $y_bias_drain

# left-hand trunks: vias where each trunk meets its own tracks and bars
foreach {net offset} $tracks_sink {
    drop $net [expr {$y_sink + $offset}]
}
drop DIODE_LEFT [bar_y sink_left_a 1] 1
drop DIODE_RIGHT [bar_y sink_left_a -1] 1
foreach net {GND MIRROR FOLD_LEFT OUT FOLD} {
    drop $net [expr {$y_cascode + [dict get $tracks_cascode $net]}]
}
foreach y [list $y_pair_low $y_pair_high] {
    foreach {net offset} [lrange $tracks_pair 2 end] {
        drop $net [expr {$y + $offset}]
    }
}
foreach name {dummy_low_left dummy_high_left} {
    drop INP [bar_y $name 1] 1
    drop REFERENCE [bar_y $name -1] 1
}
foreach net {VIN MIRROR OUT} {
    drop $net [expr {$y_mirror + [dict get $tracks_mirror $net]}]
}
drop MIRROR [bar_y mirror_left -1] 1

# reference filter capacitor, 3 x 3 units joined on m4
set c [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set c w 23.57
dict set c l 23.57
dict set c nx 3
dict set c ny 3
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cfilter {*}$c
select cell cfilter
lassign [box values] x1 y1 x2 y2
set x_cap 40.0
move to [um [expr {$x_cap - [magic::i2u [expr {$x2 - $x1}]] / 2.0}]] [um [expr {$y_filter - [magic::i2u [expr {$y2 - $y1}]] / 2.0}]]
select clear
# The column offsets are where the generator puts each column's top-plate stub and
# bottom-plate rail at this unit size. The straps clear the other plate's ends.
set y_top [expr {$y_filter + 39.1}]
set y_bottom [expr {$y_filter - 39.1}]
foreach column {-27.36 -0.73 25.9} {
    rect metal4 [expr {$x_cap + $column - 0.26}] [expr {$y_filter + 37.5}] [expr {$x_cap + $column + 0.26}] $y_top
}
foreach column {-14.175 12.455 39.085} {
    rect metal4 [expr {$x_cap + $column - 0.26}] $y_bottom [expr {$x_cap + $column + 0.26}] [expr {$y_filter - 37.5}]
}
hline metal4 $y_top [expr {$x_cap - 27.62}] [expr {$x_cap + 26.16}] 1.0
hline metal4 $y_bottom [expr {$x_cap - 14.435}] [expr {$x_cap + 39.345}] 1.0

# reference filter resistor, 25 segments in series
set r [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set r l 40
dict set r nx 25
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 rfilter {*}$r
select cell rfilter
lassign [box values] x1 y1 x2 y2
set x_res 94.0
move to [um [expr {$x_res - [magic::i2u [expr {$x2 - $x1}]] / 2.0}]] [um [expr {$y_filter - [magic::i2u [expr {$y2 - $y1}]] / 2.0}]]
select clear
# alternate ends joined on m1; the contact heads sit 1 um beyond each 40 um segment's half length
set head 21.0
for {set k 0} {$k < 24} {incr k} {
    set left [expr {$x_res + ($k - 12) * 0.83 - 0.125}]
    set y [expr {$y_filter + (($k % 2) ? -$head : $head)}]
    rect metal1 $left [expr {$y - 0.25}] [expr {$left + 1.08}] [expr {$y + 0.25}]
}
set x_inn [expr {$x_res - 12 * 0.83}]
set x_reference [expr {$x_res + 12 * 0.83}]

# REFERENCE on m3 over the filter, down to the pair's bars
vline metal3 $trunk(REFERENCE) [bar_y dummy_low_left -1] $y_top
hline metal3 $y_top [expr {$x_cap + 20.0}] [expr {$trunk(REFERENCE) + 0.3}] 0.6
via3 [expr {$x_cap + 21.0}] $y_top
via1 $x_reference [expr {$y_filter + $head}]
via2 $x_reference [expr {$y_filter + $head}]
vline metal3 $x_reference [expr {$y_filter + $head}] $y_top

# GND on m3 under the filter and up the bus
vline metal3 $trunk(GND) $y_bottom [expr {$y_cascode + 4.0}]
hline metal3 $y_bottom [expr {$x_cap + 30.0}] [expr {$trunk(GND) + 0.3}] 0.6
via3 [expr {$x_cap + 31.0}] $y_bottom

# the remaining trunks
vline metal3 $trunk(INP) [bar_y dummy_low_left 1] [bar_y dummy_high_left 1]
vline metal3 $trunk(VIN) [expr {$y_mirror + 4.0}] [expr {$y_mirror + 8.0}]
vline metal3 $trunk(MIRROR) [expr {$y_cascode + 2.0}] $y_mirror
vline metal3 $trunk(OUT) [expr {$y_cascode - 2.0}] [expr {$y_mirror - 4.0}]
vline metal3 $trunk(DIODE_LEFT) [expr {$y_sink - 2.4}] [expr {$y_pair_high - 4.0}]
vline metal3 $trunk(DIODE_RIGHT) [bar_y sink_left_a -1] $y_pair_high
vline metal3 $trunk(FOLD_LEFT) [expr {$y_sink + 2.4}] [expr {$y_pair_high + 2.0}]
vline metal3 $trunk(FOLD) $y_sink [expr {$y_pair_high - 2.0}]

# guard ring on GND around the block
set ring_left -4.0
set ring_right [expr {$x_cascode_n + 4.0}]
set ring_bottom -14.0
set ring_top [expr {$y_mirror + 12.0}]
foreach {layer width} {psd 0.6 li 0.6 metal1 0.6} {
    hline $layer $ring_bottom $ring_left $ring_right $width
    hline $layer $ring_top $ring_left $ring_right $width
    vline $layer $ring_left $ring_bottom $ring_top $width
    vline $layer $ring_right $ring_bottom $ring_top $width
}
foreach layer {psc mcon} {
    hline $layer $ring_bottom [expr {$ring_left + 0.3}] [expr {$ring_right - 0.3}] 0.17
    hline $layer $ring_top [expr {$ring_left + 0.3}] [expr {$ring_right - 0.3}] 0.17
    vline $layer $ring_left [expr {$ring_bottom + 0.3}] [expr {$ring_top - 0.3}] 0.17
    vline $layer $ring_right [expr {$ring_bottom + 0.3}] [expr {$ring_top - 0.3}] 0.17
}
vline metal3 $trunk(GND) $ring_bottom $y_bottom
via1 $trunk(GND) $ring_bottom
via2 $trunk(GND) $ring_bottom

# ports, in the schematic's order
set y_port [expr {$y_mirror + 7.0}]
foreach {net layer x y} [list \
    VIN metal3 $trunk(VIN) $y_port \
    GND metal3 $trunk(GND) [expr {$y_bottom - 1.0}] \
    INP metal3 $trunk(INP) [expr {$y_pair_high + 4.0}] \
    INN metal1 $x_inn [expr {$y_filter - $head}] \
    OUT metal3 $trunk(OUT) [expr {$y_mirror - 4.0}] \
    IAMP metal3 $x_iamp [expr {$y_mirror + 1.0}]] {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make
}

select top cell
gds write error_amp.gds
quit -noprompt
