* oveldo boost loop: Tian probe at the gate drive's break with the pull-down boost conveying
* A deck of its own, so that a failed servo operating point cannot take the inner_loops rows with it.
.csparam sel_value = {sel}
.param vin_low_range = {vdd}
.csparam vin_corner = {sel > 0.5 ? vin_1v8 : vin_low_range}
.param vin_level = 3.3 load = 0 cload_side = 223.6 tv = 1 ti = 0 force = 10u
.param boost_force = 2.5u servo_on = 1 return_current = 0
.csparam boost_full = {boost_force}

vsupply supply 0 {vin_level}
vreference reference 0 0.6
rsupply supply vdd 1
rreference reference vref 10k
rstrap_high vdd sel {sel > 0.5 ? 1 : 1e12}
rstrap_low sel 0 {sel > 0.5 ? 1e12 : 1}

* One regulator built from the blocks as oveldo_core builds it, with the gate drive's
* capacitors apart from VOUT (the break of the drive loop in inner_loops). Both halves of
* the drive carry {force} more than their standing current, as there, and the boost's
* common-gate device {boost_force} more, about its current while VOUT falls at 0.25 V/us
* into its 10 pF: past the 1.5 uA threshold, so the boost conveys.
.include cells/oveldo.spice
xbias vdd 0 iamp igate ibleed bias_reference
xgatebias vdd vout vg igate 0 gate_bias
xamp vdd 0 fb vref gate iamp error_amp
xpass vdd vg gate vout vout vout x_boost slew_down slew_up boost_down boost_hold ibleed iamp 0 pass_stage
xdivider vout vout fb sel vdd 0 feedback_divider
xclamp vdd vout vout vref sel ibleed boost_hold 0 release_clamp
xroutes fb gate vg iamp vout ibleed boost_hold 0 oveldo_routes
vprobe_boost x_boost vout dc 0 ac {tv}
iprobe_boost 0 x_boost dc 0 ac {ti}
iforce_down slew_down 0 {force}
iforce_up vdd slew_up {force}
iforce_boost boost_down 0 {boost_force}
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
iload vout 0 {load}

* The boost's excess reaches GATE four times over, more than the amplifier sources at
* light load. A first operating point lets a source into GATE, 1 A/V on FB against the
* reference and limited to 60 uA, carry it; the loop runs hold its current in a fixed
* source with the servo off.
bservo vdd gate i = {servo_on} * 60u * tanh((v(fb) - v(vref)) / 60u)
ireturn vdd gate {return_current}

* operating point seeds, written by the control section as in the loop bench
.param seed_vout = 0 seed_vg = 0 seed_gate = 0 seed_fb = 0 seed_iamp = 0
+ seed_igate = 0 seed_ibleed = 0 seed_slew_down = 0 seed_slew_up = 0 seed_boost_down = 0
+ seed_reference = 0 seed_tail = 0 seed_fold = 0 seed_fold_left = 0 seed_mirror = 0
+ seed_cascode_n = 0 seed_cascode_p = 0 seed_diode_left = 0 seed_diode_right = 0 seed_source_left = 0
+ seed_source_right = 0 seed_vs = 0 seed_boost_drain = 0 seed_boost_hold = 0 seed_lift = 0
+ seed_sense_drain = 0 seed_sense = 0 seed_pgate = 0 seed_stack_top = 0 seed_start = 0
+ seed_cascode = 0 seed_pullup1 = 0 seed_pullup2 = 0 seed_pullup3 = 0 seed_pullup4 = 0
+ seed_pullup5 = 0 seed_pullup6 = 0 seed_pullup7 = 0 seed_pullup8 = 0 seed_pullup9 = 0
+ seed_sel_low = 0 seed_sel_high = 0
+ seed_adapt_gated = 0 seed_clamp_excess = 0 seed_clamp_tail = 0 seed_clamp_sense_drain = 0 seed_clamp_sense = 0 seed_clamp_bias = 0 seed_clamp_sel_low = 0
.nodeset v(vout) = {seed_vout} v(vg) = {seed_vg} v(gate) = {seed_gate}
+ v(fb) = {seed_fb} v(iamp) = {seed_iamp} v(igate) = {seed_igate}
+ v(ibleed) = {seed_ibleed} v(slew_down) = {seed_slew_down} v(slew_up) = {seed_slew_up}
+ v(boost_down) = {seed_boost_down}
.nodeset v(xamp.reference) = {seed_reference} v(xamp.tail) = {seed_tail} v(xamp.fold) = {seed_fold}
+ v(xamp.fold_left) = {seed_fold_left} v(xamp.mirror) = {seed_mirror} v(xamp.cascode_n) = {seed_cascode_n}
+ v(xamp.cascode_p) = {seed_cascode_p} v(xamp.diode_left) = {seed_diode_left} v(xamp.diode_right) = {seed_diode_right}
+ v(xamp.source_left) = {seed_source_left} v(xamp.source_right) = {seed_source_right}
.nodeset v(xpass.vs) = {seed_vs} v(xpass.boost_drain) = {seed_boost_drain} v(boost_hold) = {seed_boost_hold}
+ v(xpass.lift) = {seed_lift} v(xpass.sense_drain) = {seed_sense_drain}
.nodeset v(xgatebias.sense) = {seed_sense}
.nodeset v(xbias.pgate) = {seed_pgate} v(xbias.stack_top) = {seed_stack_top} v(xbias.start) = {seed_start}
+ v(xbias.cascode) = {seed_cascode} v(xbias.pullup1) = {seed_pullup1} v(xbias.pullup2) = {seed_pullup2}
+ v(xbias.pullup3) = {seed_pullup3} v(xbias.pullup4) = {seed_pullup4} v(xbias.pullup5) = {seed_pullup5}
+ v(xbias.pullup6) = {seed_pullup6} v(xbias.pullup7) = {seed_pullup7} v(xbias.pullup8) = {seed_pullup8}
+ v(xbias.pullup9) = {seed_pullup9}
.nodeset v(xdivider.sel_low) = {seed_sel_low} v(xdivider.sel_high) = {seed_sel_high}
.nodeset v(xpass.adapt_gated) = {seed_adapt_gated}
.nodeset v(xclamp.excess) = {seed_clamp_excess} v(xclamp.tail) = {seed_clamp_tail} v(xclamp.sense_drain) = {seed_clamp_sense_drain} v(xclamp.sense) = {seed_clamp_sense} v(xclamp.bias) = {seed_clamp_bias} v(xclamp.sel_low) = {seed_clamp_sel_low}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x_boost) i(vprobe_boost) v(vout) v(xamp.reference) v(fb) v(vref)
let nominal = 1.2 + 0.6*sel_value
set nominal_text = "$&nominal"
let vmin = 2.5 + 0.5*sel_value
set vmin_text = "$&vmin"
set corner_text = "$&vin_corner"
set boost_text = "$&boost_full"
set vin_list = ( $vmin_text 5.0 )
if (vin_corner > vmin + 1e-3) & (vin_corner < 5.0 - 1e-3)
  set vin_list = ( $vmin_text $corner_text 5.0 )
end
echo -n "" > boost_loop.manifest

* where Newton fails all the same, the transient that finishes the operating point must outlast
* the 9 us and 17 us filters inside the amplifier and the gate bias
optran 1 1 1 100n 300u 0

* seeded nodes
set seed_params = ( seed_vout )
set seed_nodes = ( vout )
foreach name vg gate fb iamp igate ibleed slew_down slew_up boost_down boost_hold
  set seed_params = ( $seed_params seed_{$name} )
  set seed_nodes = ( $seed_nodes {$name} )
end
foreach name reference tail fold fold_left mirror cascode_n cascode_p diode_left diode_right source_left source_right
  set seed_params = ( $seed_params seed_{$name} )
  set seed_nodes = ( $seed_nodes xamp.{$name} )
end
foreach name vs boost_drain lift sense_drain
  set seed_params = ( $seed_params seed_{$name} )
  set seed_nodes = ( $seed_nodes xpass.{$name} )
end
foreach name pgate stack_top start cascode pullup1 pullup2 pullup3 pullup4 pullup5 pullup6 pullup7 pullup8 pullup9
  set seed_params = ( $seed_params seed_{$name} )
  set seed_nodes = ( $seed_nodes xbias.{$name} )
end
set seed_params = ( $seed_params seed_sense seed_sel_low seed_sel_high )
set seed_nodes = ( $seed_nodes xgatebias.sense xdivider.sel_low xdivider.sel_high )
set seed_params = ( $seed_params seed_adapt_gated )
set seed_nodes = ( $seed_nodes xpass.adapt_gated )
foreach name excess tail sense_drain sense bias sel_low
  set seed_params = ( $seed_params seed_clamp_{$name} )
  set seed_nodes = ( $seed_nodes xclamp.{$name} )
end

foreach vin_value $vin_list
  * from all nodes at zero with the input held and no load, the boost at rest and the servo off
  * With the boost conveying, the servo turns the transient into a relaxation oscillation.
  * 300 us outlasts the start-up and the 9 us and 17 us filters in the amplifier and the gate bias.
  alterparam vin_level = $vin_value
  alterparam load = 0
  alterparam boost_force = 0
  alterparam servo_on = 0
  alterparam return_current = 0
  let index = 1
  while index <= $#seed_nodes
    alterparam $seed_params[$&index] = 0
    let index = index + 1
  end
  reset
  tran 100n 300u uic
  let index = 1
  while index <= $#seed_nodes
    let value = v($seed_nodes[$&index])
    let value = value[length(value) - 1]
    alterparam $seed_params[$&index] = $&value
    let index = index + 1
  end

  * Only the bleed alone and 1 mA are measured. The loads between lead Newton there in steps.
  * The servo's tanh is flat outside 60 uV of the reference, so its first op after the
  * transient takes gmin stepping, and those after it start from the load before.
  foreach load_value 0 30e-6 100e-6 300e-6 1e-3
    alterparam load = $load_value
    alterparam boost_force = $boost_text
    alterparam servo_on = 1
    alterparam return_current = 0
    reset
    op
    let servo_current = 60u * tanh((v(fb) - v(vref)) / 60u)
    set servo_text = "$&servo_current"
    let index = 1
    while index <= $#seed_nodes
      let value = v($seed_nodes[$&index])
      alterparam $seed_params[$&index] = $&value
      let index = index + 1
    end
    let load_now = $load_value
    if (load_now = 0) | (load_now = 1e-3)
      alterparam servo_on = 0
      alterparam return_current = $servo_text
      reset
      op
      set op_boost = "vout_op=$&v(vout) ref_op=$&v(xamp.reference) return_current=$servo_text"
      let index = 1
      while index <= $#seed_nodes
        let value = v($seed_nodes[$&index])
        alterparam $seed_params[$&index] = $&value
        let index = index + 1
      end

      * one op serves both load capacitors
      foreach side 70.7 223.6
        alterparam cload_side = $side
        alterparam tv = 1
        alterparam ti = 0
        reset
        ac dec 20 1e-3 1e9
        set name = "boost_{$side}_{$vin_value}_{$load_value}"
        wrdata {$name}_v.txt v(x_boost) i(vprobe_boost)
        alterparam tv = 0
        alterparam ti = 1
        reset
        ac dec 20 1e-3 1e9
        wrdata {$name}_i.txt v(x_boost) i(vprobe_boost)
        let cload = 2e-15*$side*$side
        echo "loop=boost file_v={$name}_v.txt file_i={$name}_i.txt nominal=$nominal_text vin=$vin_value load=$load_value cl=$&cload $op_boost stop=1e9" >> boost_loop.manifest
      end
    end
  end
end
.endc
.end
