# pass_stage layout, drawn by Magic in batch; writes build/layout/pass_stage.gds

proc um {value} {
    return "[format %.3f $value]um"
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 with the m1 and m2 pads its enclosure rules ask for
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

if {[catch {

cellname create pass_stage
load pass_stage
box 0 0 0 0

# Floorplan
# One row of devices at the bottom, a channel of m3 tracks above it and the
# capacitors and resistors above the channel. Device pins rise to their track on
# m2; capacitor plates drop to theirs on m4 and resistor heads on m2.
set nets {GND VIN VS GATE sense_drain ADAPT lift IBLEED VOUT drive_mirror bias_down
          replica_down SLEW_DOWN bias_up replica_up SLEW_UP VG SLEW MILLER miller_mid
          BOOST_DOWN boost_drain BOOST_HOLD}
set track_base 15.0
set index 0
foreach net $nets {
    set track($net) [expr {$track_base + $index}]
    set reach($net) {}
    incr index
}
set channel_top [expr {$track_base + $index - 1}]
set upper [expr {$channel_top + 4.0}]

# adapt_gated only joins two neighbours, on a short m3 track under the channel
set track(adapt_gated) [expr {$track_base - 2.0}]
set reach(adapt_gated) {}

proc rise {net x y} {
    global track reach
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] $track($net)
    square via2 $x $track($net) 0.2
    lappend reach($net) $x
}

# m1 pin below the channel
proc pin {net x y} {
    via1 $x $y
    rise $net $x $y
}

# li guard ring below the channel
proc ring_pin {net x y} {
    square mcon $x $y 0.085
    pin $net $x $y
}

# m1 pin above the channel
proc fall {net x y} {
    global track reach
    via1 $x $y
    rect metal2 [expr {$x - 0.13}] $track($net) [expr {$x + 0.13}] [expr {$y + 0.13}]
    square via2 $x $track($net) 0.2
    lappend reach($net) $x
}

# m4 plate above the channel
proc drop {net x y} {
    global track reach
    rect metal4 [expr {$x - 0.3}] [expr {$track($net) - 0.3}] [expr {$x + 0.3}] $y
    square via3 $x $track($net) 0.2
    lappend reach($net) $x
}

# Kit device with its boundary's lower left at x y
proc place {device name x y args} {
    set parameters [sky130::sky130_fd_pr__${device}_defaults]
    foreach {key value} $args { dict set parameters $key $value }
    box position [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$parameters
}

# Transistor geometry of the generator: stripe k at x0 + 0.67 + k (l + 0.29),
# the top gate pads in one row above the stripes, the ring on the boundary.
proc mos {name type x0 w l nf} {
    global mosfet
    set model [dict get {n nfet_g5v0d10v5 p pfet_g5v0d10v5 nvt nfet_05v0_nvt} $type]
    place $model $name $x0 0 w $w l $l nf $nf
    set bottom [expr {$type eq "p" ? 1.01 : 0.965}]
    set gate [expr {$w + ($type eq "p" ? 1.215 : 1.125)}]
    set mosfet($name) [dict create x0 $x0 pitch [expr {$l + 0.29}] nf $nf \
        bottom $bottom top [expr {$bottom + $w}] gate $gate \
        width [expr {$nf * ($l + 0.29) + 1.34}] height [expr {$w + ($type eq "p" ? 2.02 : 1.93)}]]
    return [expr {$x0 + [dict get $mosfet($name) width]}]
}

proc stripe {name k} {
    global mosfet
    set d $mosfet($name)
    return [expr {[dict get $d x0] + 0.67 + $k * [dict get $d pitch]}]
}

proc field {name key} {
    global mosfet
    return [dict get $mosfet($name) $key]
}

# the top gate pads joined by one m1 bar, run out to side -1 (left) or 1 (right)
proc gate_bar {name side} {
    set x0 [field $name x0]
    set x1 [expr {$x0 + 0.835}]
    set x2 [expr {$x0 + [field $name width] - 0.835}]
    set y [field $name gate]
    if {$side < 0} {
        set x1 [expr {$x0 - 1.2}]
        set via [expr {$x0 - 1.0}]
    } else {
        set x2 [expr {$x2 + 1.8}]
        set via [expr {$x2 - 0.2}]
    }
    rect metal1 $x1 $y $x2 [expr {$y + 0.23}]
    return [list $via [expr {$y + 0.115}]]
}

# a small device: stripes, gate and ring each to their track
proc small {name type x0 w l nf stripes gate ring} {
    global window
    set span [expr {$nf * ($l + 0.29) + 1.34 + 1.0}]
    if {$x0 + $span > [lindex $window 0] && $x0 < [lindex $window 1]} {
        set x0 [lindex $window 1]
    }
    set end [mos $name $type $x0 $w $l $nf]
    set y [expr {max([field $name top] - 0.25, [field $name bottom] + $w / 2.0)}]
    for {set k 0} {$k <= $nf} {incr k} {
        pin [lindex $stripes [expr {$k % [llength $stripes]}]] [stripe $name $k] $y
    }
    pin $gate {*}[gate_bar $name 1]
    ring_pin $ring $x0 [field $name height]
    return $end
}

# Capacitor arrays
# The generator stacks each column's units on one m4 top plate with an m4
# bottom-plate rail at its right. Top plates are joined by an m4 strap under the
# array and bottom rails by one over it; the last rail drops to its track.
set cap_bottom [expr {$upper + 2.0}]

proc mim {name x units_x units_y w l top bottom} {
    global cap_bottom
    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nx $units_x
    dict set parameters ny $units_y
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$parameters
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set height [magic::i2u [expr {$y2 - $y1}]]
    set width [magic::i2u [expr {$x2 - $x1}]]
    move to [um $x] [um $cap_bottom]
    select clear
    set pitch [expr {$w + 3.06}]
    set last [expr {$x + ($units_x - 1) * $pitch}]
    set y_top [expr {$cap_bottom + $height}]
    for {set i 0} {$i < $units_x} {incr i} {
        set column [expr {$x + $i * $pitch}]
        rect metal4 [expr {$column + 0.395}] [expr {$cap_bottom - 0.6}] [expr {$column + $w + 0.005}] $cap_bottom
        rect metal4 [expr {$column + $w + 1.34}] $y_top [expr {$column + $w + 1.86}] [expr {$y_top + 0.6}]
    }
    rect metal4 [expr {$x + 0.395}] [expr {$cap_bottom - 1.8}] [expr {$last + $w + 0.005}] [expr {$cap_bottom - 0.6}]
    rect metal4 [expr {$x + $w + 1.34}] [expr {$y_top + 0.6}] [expr {$last + $w + 1.86}] [expr {$y_top + 1.8}]
    drop $top [expr {($x + $last + $w) / 2.0}] [expr {$cap_bottom - 1.2}]
    drop $bottom [expr {$last + $w + 1.6}] $cap_bottom
    return [list [expr {$x + $width}] [expr {$y_top + 1.8}]]
}

# Units of at most 30 um; each array's area is within 0.1% of the schematic's.
lassign [mim vgcap 0 4 3 28.86 28.86 VG GND] x top_vg
lassign [mim miller [expr {$x + 4.0}] 3 4 27.42 27.45 miller_mid MILLER] x top_miller

# Resistors
# res_high_po strips joined in pairs at their top heads, so both ends of each
# resistor face the channel. Four 0.35 um resistors of 2 x 50 um and the 1 um
# nulling resistor of 2 x 3 um. The boost resistor takes 4 x 50 um, its middle
# strips also joined at the bottom heads; a dash marks a strip with no pin.
set res_x [expr {$x + 4.0}]
set res_y [expr {$upper + 1.0}]
set strips {replica_down GND SLEW_DOWN GND VS replica_up VS SLEW_UP
            BOOST_DOWN - - GND}
place res_high_po_0p35 degeneration $res_x $res_y l 50 nx [llength $strips]
for {set strip 0} {$strip < [llength $strips]} {incr strip 2} {
    set left [expr {$res_x + 0.615 + $strip * 0.83}]
    rect metal1 $left [expr {$res_y + 52.59}] [expr {$left + 1.08}] [expr {$res_y + 54.695}]
}
set left [expr {$res_x + 0.615 + 9 * 0.83}]
rect metal1 $left [expr {$res_y + 0.595}] [expr {$left + 1.08}] [expr {$res_y + 2.7}]
set strip 0
foreach net $strips {
    if {$net ne "-"} {
        fall $net [expr {$res_x + 0.74 + 0.83 * $strip}] [expr {$res_y + 1.3}]
    }
    incr strip
}
square mcon $res_x $res_y 0.085
fall GND $res_x $res_y

set null_x [expr {$res_x + 0.83 * [llength $strips] + 0.65 + 3.0}]
place res_high_po_0p69 nulling $null_x $res_y w 1 wmin 1 wmax 1 l 3 nx 2
rect metal1 [expr {$null_x + 0.615}] [expr {$res_y + 5.59}] [expr {$null_x + 2.995}] [expr {$res_y + 7.695}]
fall GATE [expr {$null_x + 1.065}] [expr {$res_y + 1.3}]
fall miller_mid [expr {$null_x + 2.545}] [expr {$res_y + 1.3}]
square mcon $null_x $res_y 0.085
fall GND $null_x $res_y

# Gate drive capacitors
# The device row leaves a gap under the resistors, whose pins come down on m2.
set window [list [expr {$res_x - 2.0}] [expr {$null_x + 3.61 + 2.0}]]
set x [expr {$null_x + 3.61 + 4.0}]
lassign [mim cdown $x 3 4 28.87 28.87 SLEW SLEW_DOWN] x top_down
lassign [mim cup [expr {$x + 4.0}] 3 4 28.87 28.87 SLEW SLEW_UP] x top_up
lassign [mim cboost_down [expr {$x + 4.0}] 2 3 28.86 28.86 SLEW BOOST_DOWN] right top_boost_down

# Follower and pass device
# The follower's sources and the pass sources share one m2 band across both
# arrays, so the load current never enters the channel.
set band_low {1.3 5.5}
set band_high {6.3 10.6}

proc band {name parity from to band} {
    for {set k $from} {$k <= $to} {incr k} {
        if {$k % 2 == $parity} {
            set x [stripe $name $k]
            rect metal1 [expr {$x - 0.13}] [lindex $band 0] [expr {$x + 0.13}] [lindex $band 1]
            rect via1 [expr {$x - 0.13}] [expr {[lindex $band 0] + 0.1}] \
                [expr {$x + 0.13}] [expr {[lindex $band 1] - 0.1}]
        }
    }
    rect metal2 [expr {[stripe $name $from] - 0.3}] [lindex $band 0] \
        [expr {[stripe $name $to] + 0.3}] [lindex $band 1]
}

set follower_end [mos follower nvt 0 10 1 20]
band follower 0 0 20 $band_low
band follower 1 1 19 $band_high
pin VG {*}[gate_bar follower -1]
ring_pin GND 0 [field follower height]
pin VIN [stripe follower 1] [lindex $band_high 1]

set pass_x [expr {$follower_end + 4.0}]
set pass_end [mos pass p $pass_x 10 0.5 50]
band pass 0 0 50 $band_low
band pass 1 1 49 $band_high
pin GATE {*}[gate_bar pass -1]
set vs_riser [expr {$pass_end + 1.4}]
rect metal2 [stripe follower 0] [lindex $band_low 0] [expr {$vs_riser + 0.2}] [lindex $band_low 1]
foreach x [list $pass_x $pass_end] {
    square mcon $x 3.4 0.085
    via1 $x 3.4
}
rise VS $vs_riser [lindex $band_low 1]

# Sense finger
# The sense finger stands apart from the pass array, whose end stripes are VS, and
# takes its source from the pass sources' m2 band.
set sense_x [expr {$pass_end + 4.0}]
set sense_end [mos sense p $sense_x 10 0.5 1]
band sense 0 0 0 $band_low
rect metal2 $vs_riser [lindex $band_low 0] [stripe sense 0] [lindex $band_low 1]
pin sense_drain [stripe sense 1] [expr {[field sense top] - 0.3}]
pin GATE {*}[gate_bar sense 1]
ring_pin VS $sense_x [field sense height]

# Mirrors, gate lift and gate drive
set x [expr {$sense_end + 4.0}]
set x [small senseref n $x 2 2 2 {GND sense_drain} sense_drain GND]
set x [small senseout n [expr {$x + 3.0}] 1.5 2 2 {GND adapt_gated} sense_drain GND]
set x [small adapt_gate nvt [expr {$x + 3.0}] 4 1 1 {adapt_gated ADAPT} VOUT GND]
set x [small liftsink n [expr {$x + 3.0}] 0.42 8 1 {GND lift} sense_drain GND]
set x [small liftref p [expr {$x + 4.0}] 1 4 1 {VIN lift} lift VIN]
set x [small lift p [expr {$x + 4.0}] 1 4 1 {VIN GATE} lift VIN]
set x [small bleedref n [expr {$x + 4.0}] 2 4 1 {GND IBLEED} IBLEED GND]
set x [small bleed n [expr {$x + 3.0}] 2 4 10 {GND VOUT} IBLEED GND]
set x [small drive_sink n [expr {$x + 3.0}] 2 4 1 {GND drive_mirror} IBLEED GND]
set x [small replica_sink n [expr {$x + 3.0}] 2 4 1 {GND bias_up} IBLEED GND]
set x [small drive_mirror p [expr {$x + 4.0}] 2 4 1 {VIN drive_mirror} drive_mirror VIN]
set x [small drive_source p [expr {$x + 4.0}] 2 4 1 {VIN bias_down} drive_mirror VIN]
set x [small replica_down n [expr {$x + 4.0}] 4 0.5 1 {replica_down bias_down} bias_down GND]
set x [small down n [expr {$x + 3.0}] 4 0.5 1 {SLEW_DOWN GATE} bias_down GND]
set x [small replica_up p [expr {$x + 4.0}] 8 0.5 1 {replica_up bias_up} bias_up replica_up]
set x [small up p [expr {$x + 4.0}] 8 0.5 1 {SLEW_UP GATE} bias_up SLEW_UP]

# Pull-down boost
set x [small boost_down n [expr {$x + 4.0}] 2 0.5 1 {BOOST_DOWN boost_drain} bias_down GND]
set x [small boost_pdiode p [expr {$x + 4.0}] 2 1 1 {VIN boost_drain} boost_drain VIN]
set x [small boost_pmirror p [expr {$x + 4.0}] 2 1 1 {VIN BOOST_HOLD} boost_drain VIN]
set x [small boost_threshold n [expr {$x + 4.0}] 3 4 1 {GND BOOST_HOLD} IBLEED GND]
set x [small boost_ndiode n [expr {$x + 3.0}] 1 0.5 1 {GND BOOST_HOLD} BOOST_HOLD GND]
set x [small boost_nmirror n [expr {$x + 3.0}] 4 0.5 1 {GND GATE} BOOST_HOLD GND]

# Block guard ring
# A p-tap ring on GND; each device keeps the generator's own ring as well.
set left -4.0
set bottom -4.0
set right [expr {max($right, $x) + 4.0}]
set top [expr {max($top_vg, $top_miller, $top_down, $top_up, $top_boost_down) + 4.0}]
foreach {x1 y1 x2 y2} [list $left $bottom $right $bottom $left $top $right $top \
                            $left $bottom $left $top $right $bottom $right $top] {
    rect psd [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    rect psc [expr {$x1 - 0.17}] [expr {$y1 - 0.17}] [expr {$x2 + 0.17}] [expr {$y2 + 0.17}]
    rect mcon [expr {$x1 - 0.17}] [expr {$y1 - 0.17}] [expr {$x2 + 0.17}] [expr {$y2 + 0.17}]
}
via1 $left $track(GND)
rect metal2 [expr {$left - 0.17}] [expr {$track(GND) - 0.17}] [expr {$left + 1.0}] [expr {$track(GND) + 0.17}]
square via2 [expr {$left + 0.8}] $track(GND) 0.2
lappend reach(GND) [expr {$left + 0.8}]

# Tracks
foreach net [linsert $nets end adapt_gated] {
    set xs [lsort -real $reach($net)]
    set y $track($net)
    rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.25}]
}

# Ports, in the schematic's order
set ports {}
foreach net {VIN VG GATE DRAIN MILLER VOUT SLEW SLEW_DOWN SLEW_UP BOOST_DOWN BOOST_HOLD IBLEED ADAPT GND} {
    if {$net eq "VIN"} {
        set x [stripe follower 3]
        lappend ports $net metal2 $x [expr {[lindex $band_high 0] + 1.0}]
    } elseif {$net eq "DRAIN"} {
        set x [stripe pass 5]
        lappend ports $net metal2 $x [expr {[lindex $band_high 0] + 1.0}]
    } else {
        set x [lindex [lsort -real $reach($net)] 0]
        lappend ports $net metal3 $x $track($net)
    }
}
set index 0
foreach {name layer x y} $ports {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make [incr index]
}

file mkdir build/layout
gds write build/layout/pass_stage.gds

} message]} {
    puts stderr "pass_stage layout: $message"
    exit 1
}
quit -noprompt
