# release_clamp layout, drawn by Magic in batch; writes build/layout/release_clamp.gds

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

cellname create release_clamp
load release_clamp
box 0 0 0 0

# Floorplan
# Three rows, each under its own channel of m3 tracks: the sense string and the SEL
# switches under c0, the subtraction mirror and the sink under c1, the input pair
# and its bias under c2. Device pins rise to their track on m2; capacitor plates
# and the links between channels run on m4, so they cross the rows freely.
set piece 26.9
set base [expr {$piece + 6.4}]
set channels [list \
    c0 $base {GND VOUT tap2 tap3 sense sel_low SEL speed_low VIN} \
    c1 [expr {$base + 19.0}] {excess SINK HOLD sense_drain GND sense_pair reference_pair} \
    c2 [expr {$base + 38.5}] {tail VIN bias IBLEED VREF sense_pair reference_pair GND sense}]
foreach {channel start nets} $channels {
    set index 0
    foreach net $nets {
        set track($channel,$net) [expr {$start + 0.8 * $index}]
        set reach($channel,$net) {}
        incr index
    }
}
set row_low [expr {$piece + 0.4}]
set row_a [expr {$base + 8.0}]
set row_b [expr {$base + 25.3}]

proc rise {channel net x y} {
    global track reach
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] $track($channel,$net)
    square via2 $x $track($channel,$net) 0.2
    lappend reach($channel,$net) $x
}

# m1 pin
proc pin {channel net x y} {
    via1 $x $y
    rise $channel $net $x $y
}

# li guard ring
proc ring_pin {channel net x y} {
    square mcon $x $y 0.085
    pin $channel $net $x $y
}

# m4 from a capacitor plate, or between channels, to the net's track in each channel
proc plate {net x y channels} {
    global track reach
    set ends [list $y]
    foreach channel $channels {
        lappend ends $track($channel,$net)
        square via3 $x $track($channel,$net) 0.2
        lappend reach($channel,$net) $x
    }
    rect metal4 [expr {$x - 0.3}] [tcl::mathfunc::min {*}$ends] [expr {$x + 0.3}] [tcl::mathfunc::max {*}$ends]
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
proc mos {name type x0 y0 w l nf} {
    global mosfet
    set model [dict get {n nfet_g5v0d10v5 p pfet_g5v0d10v5} $type]
    place $model $name $x0 $y0 w $w l $l nf $nf
    set p [expr {$type eq "p"}]
    set mosfet($name) [dict create x0 $x0 pitch [expr {$l + 0.29}] \
        top [expr {$y0 + $w + ($p ? 1.01 : 0.965)}] gate [expr {$y0 + $w + ($p ? 1.215 : 1.125)}] \
        ceiling [expr {$y0 + $w + ($p ? 2.02 : 1.93)}] width [expr {$nf * ($l + 0.29) + 1.34}]]
    return [expr {$x0 + [dict get $mosfet($name) width]}]
}

proc stripe {name k} {
    global mosfet
    return [expr {[dict get $mosfet($name) x0] + 0.67 + $k * [dict get $mosfet($name) pitch]}]
}

proc field {name key} {
    global mosfet
    return [dict get $mosfet($name) $key]
}

# a transistor whose stripes, gate and ring each rise to their track; the top gate
# pads are joined by an m1 bar run out past the ring on the right
proc small {name type x0 y0 w l nf stripes gate ring channel} {
    set end [mos $name $type $x0 $y0 $w $l $nf]
    set y [expr {[field $name top] - min(0.25, $w / 2.0)}]
    for {set k 0} {$k <= $nf} {incr k} {
        pin $channel [lindex $stripes [expr {$k % 2}]] [stripe $name $k] $y
    }
    set bar [field $name gate]
    rect metal1 [expr {$x0 + 0.835}] $bar [expr {$end + 0.965}] [expr {$bar + 0.23}]
    pin $channel $gate [expr {$end + 0.765}] [expr {$bar + 0.115}]
    ring_pin $channel $ring $x0 [field $name ceiling]
    return $end
}

# Sense string
# Each 269 um unit is ten strips of 26.9 um in series and the extra unit two of
# 24.2 um, so every unit starts and ends on a top head and carries about the same
# share of head resistance. The strips run as one serpentine from GND (strip 1) to
# VOUT, joined by m1 at alternate heads, with a dummy strip at each end of the
# array tied to its ring.
place res_high_po_0p35 string 0 0 l $piece nx 62
set edge [expr {0.83 * 62 + 0.65}]
set head_low [expr {0.595 + 1.05}]
set head_high [expr {$piece + 2.59 + 1.05}]
proc strip {k} {
    return [expr {0.74 + 0.83 * $k}]
}
for {set k 1} {$k < 60} {incr k} {
    set y [expr {$k % 2 ? $head_low : $head_high}]
    rect metal1 [expr {[strip $k] - 0.125}] [expr {$y - 1.05}] [expr {[strip $k] + 0.955}] [expr {$y + 1.05}]
}
foreach {k side} [list 0 0 61 $edge] {
    foreach y [list $head_low $head_high] {
        rect metal1 [expr {min($side, [strip $k]) - 0.145}] [expr {$y - 0.3}] \
            [expr {max($side, [strip $k]) + 0.145}] [expr {$y + 0.3}]
        square mcon $side $y 0.085
    }
}
rect metal1 [strip 0] [expr {$head_high - 0.3}] [strip 1] [expr {$head_high + 0.3}]
pin c0 GND [strip 1] $head_high
pin c0 tap2 [strip 20] $head_high
pin c0 tap3 [strip 30] $head_high

# Abutted, the two rings' contact rows clash (licon.2), so the extra unit's ring
# stands 1 um off the array's and an li strap joins them.
set x_extra [expr {$edge + 1.0}]
place res_high_po_0p35 extra $x_extra [expr {$piece - 24.2}] l 24.2 nx 2
rect locali $edge [expr {$piece - 10.0}] $x_extra [expr {$piece - 9.5}]
set extra_low [expr {$piece - 24.2 + $head_low}]
rect metal1 [expr {$x_extra + 0.615}] [expr {$extra_low - 1.05}] [expr {$x_extra + 1.695}] [expr {$extra_low + 1.05}]
via1 [strip 60] $head_high
via1 [expr {$x_extra + 0.74}] $head_high
rect metal2 [strip 60] [expr {$head_high - 0.2}] [expr {$x_extra + 0.74}] [expr {$head_high + 0.2}]
pin c0 VOUT [expr {$x_extra + 1.57}] $head_high

# SEL switches and decode
set x [expr {$x_extra + 3.0}]
set x [small switch_high n $x $row_low 2 0.5 1 {tap2 sense} SEL GND c0]
set x [small switch_low n [expr {$x + 3.0}] $row_low 2 0.5 1 {tap3 sense} sel_low GND c0]
set x [small speed_switch n [expr {$x + 3.0}] $row_low 2 0.5 1 {speed_low sense} sel_low GND c0]
set x [small inverter_n n [expr {$x + 3.0}] $row_low 1 0.5 1 {GND sel_low} SEL GND c0]
set x [small inverter_p p [expr {$x + 4.0}] $row_low 1 0.5 1 {VIN sel_low} SEL VIN c0]
set right $x

# Cascodes, subtraction mirror and sink
# The mirror pair sits between the two cascodes, so both halves see the same
# neighbours. Everything on the excess node follows in one run to keep it short.
set x [small cascode_sense p 1.0 $row_a 4 0.5 1 {sense_pair sense_drain} GND sense_pair c1]
set x [small diode_sense n [expr {$x + 4.0}] $row_a 8 4 1 {GND sense_drain} sense_drain GND c1]
set x [small subtract n [expr {$x + 3.0}] $row_a 8 4 1 {GND excess} sense_drain GND c1]
set x [small cascode_reference p [expr {$x + 4.0}] $row_a 4 0.5 1 {reference_pair excess} GND reference_pair c1]
set x [small diode_excess n [expr {$x + 4.0}] $row_a 0.42 2 1 {GND excess} excess GND c1]
set x [small sink n [expr {$x + 3.0}] $row_a 5 0.5 2 {GND SINK} excess GND c1]
set x [small hold n [expr {$x + 3.0}] $row_a 5 0.5 1 {GND HOLD} excess GND c1]

# Capacitors
# The generator puts the top plate on m4 over the capacitor and a bottom-plate rail
# on m4 at its right. The 5 x 5 um capacitor rises to c1, the speed-up pair drops to c0.
set x [expr {$x + 3.0}]
place cap_mim_m3_1 miller $x [expr {$row_a + 0.5}] w 5 l 5
plate SINK [expr {$x + 2.7}] [expr {$row_a + 5.0}] c1
plate excess [expr {$x + 6.6}] [expr {$row_a + 5.0}] c1
foreach {name bottom} {speed_high sense speed_low speed_low} {
    set x [expr {$x + 10.0}]
    place cap_mim_m3_1 $name $x [expr {$row_a + 0.5}] w 6 l 6
    plate VOUT [expr {$x + 3.2}] [expr {$row_a + 1.4}] c0
    plate $bottom [expr {$x + 7.6}] [expr {$row_a + 1.0}] c0
}
set right [expr {max($right, $x + 7.86)}]

# Input pair
# Common centroid in one row, A B B A with a dummy at each end, each unit four
# fingers of 10 um. The units abut, so their rings and wells merge on tail. Each
# unit's gate pads are joined by an m1 bar over the unit, which rises beside one
# finger's drain.
set x 1.0
foreach {unit nf gate drain} {
    dummy_left 1 tail tail sense_a 4 sense sense_pair reference_a 4 VREF reference_pair
    reference_b 4 VREF reference_pair sense_b 4 sense sense_pair dummy_right 1 tail tail
} {
    set end [mos $unit p $x $row_b 10 1 $nf]
    for {set k 0} {$k <= $nf} {incr k} {
        pin c2 [expr {$k % 2 ? $drain : "tail"}] [stripe $unit $k] [expr {[field $unit top] - 0.25}]
    }
    set bar [field $unit gate]
    rect metal1 [expr {$x + 0.835}] $bar [expr {$end - 0.835}] [expr {$bar + 0.23}]
    pin c2 $gate [expr {[stripe $unit [expr {$nf > 1}]] + 0.645}] [expr {$bar + 0.115}]
    ring_pin c2 tail $x [field $unit ceiling]
    set x $end
}

# Tail and its bias
set x [small tail p [expr {$x + 4.0}] $row_b 4 4 5 {VIN tail} bias VIN c2]
set x [small bias_diode p [expr {$x + 4.0}] $row_b 1 4 1 {VIN bias} bias VIN c2]
set x [small bias_sink n [expr {$x + 4.0}] $row_b 0.5 4 1 {GND bias} IBLEED GND c2]
set right [expr {max($right, $x + 1.0)}]

# Links between channels
foreach {net x joined} {
    GND -2.4 {c0 c1 c2} VIN -1.2 {c0 c2} sense_pair 1.2 {c1 c2}
    reference_pair 24.0 {c1 c2} sense 34.2 {c0 c2}
} {
    plate $net $x $track([lindex $joined 0],$net) $joined
}

# Block guard ring
# A p-tap ring on GND, tied to the GND track of c0.
set left -4.0
set bottom -4.0
set right [expr {$right + 4.0}]
set top [expr {$track(c2,sense) + 4.0}]
foreach {x1 y1 x2 y2} [list $left $bottom $right $bottom $left $top $right $top \
                            $left $bottom $left $top $right $bottom $right $top] {
    rect psd [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    rect psc [expr {$x1 - 0.17}] [expr {$y1 - 0.17}] [expr {$x2 + 0.17}] [expr {$y2 + 0.17}]
    rect mcon [expr {$x1 - 0.17}] [expr {$y1 - 0.17}] [expr {$x2 + 0.17}] [expr {$y2 + 0.17}]
}
via1 $left $track(c0,GND)
rect metal2 [expr {$left - 0.17}] [expr {$track(c0,GND) - 0.17}] [expr {$left + 0.7}] [expr {$track(c0,GND) + 0.17}]
square via2 [expr {$left + 0.5}] $track(c0,GND) 0.2
lappend reach(c0,GND) [expr {$left + 0.5}]

# Tracks
foreach {channel start nets} $channels {
    foreach net $nets {
        set xs [lsort -real $reach($channel,$net)]
        set y $track($channel,$net)
        rect metal3 [expr {[lindex $xs 0] - 0.8}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.25}]
    }
}

# Ports, in the schematic's order
# Labels sit left of each track's first via: Magic moves a label on a via3 to m4.
set index 0
foreach {net channel} {VIN c0 VOUT c0 SINK c1 VREF c2 SEL c0 IBLEED c2 HOLD c1 GND c0} {
    set x [expr {[lindex [lsort -real $reach($channel,$net)] 0] - 0.55}]
    set y $track($channel,$net)
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c metal3
    port make [incr index]
}

file mkdir build/layout
gds write build/layout/release_clamp.gds

} message]} {
    puts stderr "release_clamp layout: $message"
    exit 1
}
quit -noprompt
