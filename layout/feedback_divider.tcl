# feedback_divider layout, drawn by Magic in batch; writes build/layout/feedback_divider.gds

proc place {device name x y args} {
    set parameters [sky130::${device}_defaults]
    foreach {key value} $args { dict set parameters $key $value }
    box position ${x}um ${y}um
    magic::gencell sky130::$device $name {*}$parameters
}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc contact {type x y {half 0.2}} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# m2 from a resistor pad (via1) to an m3 track (via2)
proc stub {x pad track} {
    rect metal2 [expr {$x - 0.2}] [expr {min($pad, $track)}] [expr {$x + 0.2}] [expr {max($pad, $track)}]
    contact via1 $x $pad
    contact via2 $x $track 0.25
}

proc track {y x1 x2} {
    rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

if {[catch {

cellname create feedback_divider
load feedback_divider
box 0 0 0 0

# Divider array
# Eight res_high_po strips at 1.48 um pitch, dummies in slots 0 and 7. The kit has
# generators for its fixed widths only, so the 0p69 one is given w = 1 and its
# width limits; Magic extracts the strips as res_high_po w=1 l=75.
place sky130_fd_pr__res_high_po_0p69 units 0 0 w 1 wmin 1 wmax 1 l 75 nx 8 \
    viagl 100 viagr 100 viagb 90
set slot {}
for {set i 0} {$i < 8} {incr i} { lappend slot [expr {1.065 + 1.48 * $i}] }
set pad_low 1.65
set pad_high 78.64

# Unit order
# Slots 1 to 6 hold units 6 1 3 4 2 5. Units 1 and 2 sit symmetrically about the
# centre, so a linear gradient leaves the 2/6 tap exact. Unit 3 is next to the
# centre, so the 3/6 tap moves by a sixth of the unit-to-unit step.
foreach {index net} {1 tap5 2 tap1 3 tap3 4 tap3 5 tap1 6 tap5} {
    set height [dict get {tap3 81.5 tap1 82.4 tap5 83.3} $net]
    stub [lindex $slot $index] $pad_high $height
}
foreach {index net} {1 sense 3 tap2 4 tap4 5 tap2 6 tap4} {
    set height [dict get {tap2 -1.2 tap4 -2.1 sense -3.0} $net]
    stub [lindex $slot $index] $pad_low $height
}
track 81.5 [lindex $slot 3] 13.8
track 82.4 [lindex $slot 2] [lindex $slot 5]
track 83.3 [lindex $slot 1] [lindex $slot 6]
track -1.2 [lindex $slot 3] 14.8
track -2.1 [lindex $slot 4] [lindex $slot 6]
track -3.0 [lindex $slot 1] 25.5

# Unit 1 and the dummies to the array's ring
rect metal1 3.8 0 4.25 1.0
rect metal1 -0.115 1.0 0.8 2.3
rect metal1 -0.115 78.0 0.8 79.3
rect metal1 11.6 1.0 12.605 2.3
rect metal1 11.6 78.0 12.605 79.3

# Device column
# Every pin in the column lands by a via1 on a vertical m2 line; each line is drawn
# at the end from its lowest to its highest pin.
set x0 16.5
set lines {tap3 13.8 tap2 14.8 FB 20.2 sel_high 21.0 sel_low 21.8 SEL 22.6 GND 23.4 VIN 24.2}
set reach {}

proc attach {net y} {
    global lines reach
    contact via1 [dict get $lines $net] $y
    dict lappend reach $net $y
}

proc edge {net} {
    global lines
    return [expr {[dict get $lines $net] + 0.2}]
}

# Left and right diffusion, gate and ring of one transistor; a left diffusion
# given as "ring" is strapped to the device's own ring.
proc hook {device y width left right gate ring} {
    global x0 lines
    set middle [expr {$y + 0.655 + $width / 2.0}]
    set bend [expr {$y + $width + ($device eq "p" ? 0.86 : 0.815) + 0.58}]
    if {$left eq "ring"} {
        rect metal1 [expr {$x0 + 0.555}] $y [expr {$x0 + 0.785}] [expr {$y + 0.8}]
    } else {
        rect metal1 [expr {[dict get $lines $left] - 0.2}] [expr {$middle - 0.2}] \
            [expr {$x0 + 0.785}] [expr {$middle + 0.2}]
        attach $left $middle
    }
    rect metal1 [expr {$x0 + 1.345}] [expr {$middle - 0.2}] [edge $right] [expr {$middle + 0.2}]
    attach $right $middle
    rect metal1 [expr {$x0 + 0.835}] [expr {$bend - 0.45}] [expr {$x0 + 1.295}] [expr {$bend + 0.2}]
    rect metal1 [expr {$x0 + 0.835}] [expr {$bend - 0.2}] [edge $gate] [expr {$bend + 0.2}]
    attach $gate $bend
    rect metal1 [expr {$x0 + 2.0}] [expr {$y - 0.115}] [edge $ring] [expr {$y + 0.115}]
    attach $ring $y
}

# VOUT to SENSE tie
place sky130_fd_pr__res_high_po_0p69 tie $x0 1.0 w 1 wmin 1 wmax 1 l 3 viagl 100
stub [expr {$x0 + 1.065}] 2.65 -3.0
stub [expr {$x0 + 1.065}] 7.3 8.2
track 8.2 [expr {$x0 + 1.065}] 25.5

# Tap switches
place sky130_fd_pr__nfet_g5v0d10v5 switch_high $x0 12.0 w 2 botc 0 viagb 100
hook n 12.0 2 tap2 FB sel_high GND
place sky130_fd_pr__nfet_g5v0d10v5 switch_low $x0 19.0 w 2 botc 0 viagb 100
hook n 19.0 2 tap3 FB sel_low GND
contact via2 14.8 -1.2 0.25
dict lappend reach tap2 -1.2
contact via2 13.8 81.5 0.25
dict lappend reach tap3 81.5

# SEL decode
place sky130_fd_pr__nfet_g5v0d10v5 inv1n $x0 26.0 w 1 botc 0 viagb 100
hook n 26.0 1 ring sel_low SEL GND
place sky130_fd_pr__nfet_g5v0d10v5 inv2n $x0 31.5 w 1 botc 0 viagb 100
hook n 31.5 1 ring sel_high sel_low GND
place sky130_fd_pr__pfet_g5v0d10v5 inv1p $x0 38.5 w 1 botc 0 viagb 100
hook p 38.5 1 ring sel_low SEL VIN
place sky130_fd_pr__pfet_g5v0d10v5 inv2p $x0 45.0 w 1 botc 0 viagb 100
hook p 45.0 1 ring sel_high sel_low VIN

# SEL keeper
# Both devices lie under the array. keeper_mid joins their left diffusions on m2.
set xk -1.5
place sky130_fd_pr__nfet_g5v0d10v5 keeper1 $xk -8.0 w 0.42 l 20 botc 0 viagb 100
place sky130_fd_pr__nfet_g5v0d10v5 keeper2 $xk -12.0 w 0.42 l 20 botc 0 viagb 100
set keeper_right [expr {$xk + 20.845}]
foreach y {-8.0 -12.0} {
    rect metal1 18.3 [expr {$y + 1.3}] 18.7 [expr {$y + 3.0}]
    rect metal1 18.3 [expr {$y + 2.6}] [edge sel_low] [expr {$y + 3.0}]
    attach sel_low [expr {$y + 2.8}]
    rect metal1 [expr {$xk + 2.0}] [expr {$y - 0.115}] [edge GND] [expr {$y + 0.115}]
    attach GND $y
}
rect metal1 $keeper_right -7.345 [edge SEL] -6.925
attach SEL -7.135
rect metal1 $keeper_right -12.0 [expr {$keeper_right + 0.23}] -11.0
rect via1 -1.1 -7.345 -0.715 -6.925
rect via1 -1.1 -11.345 -0.715 -10.925
rect metal2 -1.1 -11.345 -0.715 -6.925

# Rings of the array and the tie to GND
rect metal1 12.4 10.5 [edge GND] 10.9
rect metal1 [expr {$x0 - 0.115}] 9.0 [expr {$x0 + 0.115}] 10.9
attach GND 10.7

# Block guard ring
# A p-tap ring on GND; the PMOS n-well rings from the generator are on VIN.
lassign {-3.8 -14.8 26.6 85.3} left bottom right top
foreach {x1 y1 x2 y2} [list $left $bottom $right $bottom $left $top $right $top \
                            $left $bottom $left $top $right $bottom $right $top] {
    rect psd [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    rect psc [expr {$x1 - 0.17}] [expr {$y1 - 0.17}] [expr {$x2 + 0.17}] [expr {$y2 + 0.17}]
    rect mcon [expr {$x1 - 0.17}] [expr {$y1 - 0.17}] [expr {$x2 + 0.17}] [expr {$y2 + 0.17}]
}
attach GND $bottom

# Column lines
foreach {net x} $lines {
    set heights [lsort -real [dict get $reach $net]]
    rect metal2 [expr {$x - 0.2}] [lindex $heights 0] [expr {$x + 0.2}] [lindex $heights end]
}

# Ports, in the schematic's order
set ports [list \
    VOUT metal3 25.0 8.0 25.5 8.4 \
    SENSE metal3 25.0 -3.2 25.5 -2.8 \
    FB metal2 20.0 16.0 20.4 16.4 \
    SEL metal2 22.4 0 22.8 0.4 \
    VIN metal2 24.0 41.5 24.4 41.9 \
    GND metal2 23.2 5.0 23.6 5.4]
set index 0
foreach {name layer x1 y1 x2 y2} $ports {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make [incr index]
}

file mkdir build/layout
gds write build/layout/feedback_divider.gds

} message]} {
    puts stderr "feedback_divider layout: $message"
    exit 1
}
quit -noprompt
