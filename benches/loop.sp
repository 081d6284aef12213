* oveldo loop: Tian probe in series with the pass drain
.csparam sel_value = {sel}
.param vin_low_range = {vdd}
.csparam vin_corner = {sel > 0.5 ? vin_1v8 : vin_low_range}
.param vin_level = 3.3 load = 0 cload_side = 70.7 tv = 1 ti = 0

vsupply supply 0 {vin_level}
rsupply supply vdd 1
vreference reference 0 0.6
rreference reference vref 10k
rstrap_high vdd selpin {sel > 0.5 ? 1 : 1e12}
rstrap_low selpin 0 {sel > 0.5 ? 1e12 : 1}

* the probe sits between the pass drain and everything else on VOUT
.include cells/oveldo.spice
xdut vdd drain x x x vref selpin 0 oveldo_core
vprobe x drain dc 0 ac {tv}
iprobe 0 x dc 0 ac {ti}

xcload x 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
iload x 0 {load}

* operating point seeds, written by the control section
* From a rough start Newton seldom converges on this circuit, and where gmin and source stepping
* fail too, ngspice ends the operating point with a transient that may not have settled. Each
* input voltage therefore starts from a settled transient and each load from the solution at the
* load before, so that op and both ac runs converge at once and on the same point.
.param seed_x = 0 seed_vg = 0 seed_gate = 0 seed_fb = 0 seed_iamp = 0
+ seed_igate = 0 seed_ibleed = 0 seed_slew_down = 0 seed_slew_up = 0 seed_boost_down = 0
+ seed_reference = 0 seed_tail = 0 seed_fold = 0 seed_fold_left = 0 seed_mirror = 0
+ seed_cascode_n = 0 seed_cascode_p = 0 seed_diode_left = 0 seed_diode_right = 0 seed_source_left = 0
+ seed_source_right = 0 seed_vs = 0 seed_boost_drain = 0 seed_boost_hold = 0 seed_lift = 0
+ seed_sense_drain = 0 seed_sense = 0 seed_pgate = 0 seed_stack_top = 0 seed_start = 0
+ seed_cascode = 0 seed_pullup1 = 0 seed_pullup2 = 0 seed_pullup3 = 0 seed_pullup4 = 0
+ seed_pullup5 = 0 seed_pullup6 = 0 seed_pullup7 = 0 seed_pullup8 = 0 seed_pullup9 = 0
+ seed_sel_low = 0 seed_sel_high = 0
+ seed_adapt_gated = 0 seed_clamp_excess = 0 seed_clamp_tail = 0 seed_clamp_sense_drain = 0 seed_clamp_sense = 0 seed_clamp_bias = 0 seed_clamp_sel_low = 0
.nodeset v(x) = {seed_x} v(xdut.vg) = {seed_vg} v(xdut.gate) = {seed_gate}
+ v(xdut.fb) = {seed_fb} v(xdut.iamp) = {seed_iamp} v(xdut.igate) = {seed_igate}
+ v(xdut.ibleed) = {seed_ibleed} v(xdut.slew_down) = {seed_slew_down} v(xdut.slew_up) = {seed_slew_up}
+ v(xdut.boost_down) = {seed_boost_down}
.nodeset v(xdut.xamp.reference) = {seed_reference} v(xdut.xamp.tail) = {seed_tail} v(xdut.xamp.fold) = {seed_fold}
+ v(xdut.xamp.fold_left) = {seed_fold_left} v(xdut.xamp.mirror) = {seed_mirror} v(xdut.xamp.cascode_n) = {seed_cascode_n}
+ v(xdut.xamp.cascode_p) = {seed_cascode_p} v(xdut.xamp.diode_left) = {seed_diode_left} v(xdut.xamp.diode_right) = {seed_diode_right}
+ v(xdut.xamp.source_left) = {seed_source_left} v(xdut.xamp.source_right) = {seed_source_right}
.nodeset v(xdut.xpass.vs) = {seed_vs} v(xdut.xpass.boost_drain) = {seed_boost_drain} v(xdut.boost_hold) = {seed_boost_hold}
+ v(xdut.xpass.lift) = {seed_lift} v(xdut.xpass.sense_drain) = {seed_sense_drain}
.nodeset v(xdut.xgatebias.sense) = {seed_sense}
.nodeset v(xdut.xbias.pgate) = {seed_pgate} v(xdut.xbias.stack_top) = {seed_stack_top} v(xdut.xbias.start) = {seed_start}
+ v(xdut.xbias.cascode) = {seed_cascode} v(xdut.xbias.pullup1) = {seed_pullup1} v(xdut.xbias.pullup2) = {seed_pullup2}
+ v(xdut.xbias.pullup3) = {seed_pullup3} v(xdut.xbias.pullup4) = {seed_pullup4} v(xdut.xbias.pullup5) = {seed_pullup5}
+ v(xdut.xbias.pullup6) = {seed_pullup6} v(xdut.xbias.pullup7) = {seed_pullup7} v(xdut.xbias.pullup8) = {seed_pullup8}
+ v(xdut.xbias.pullup9) = {seed_pullup9}
.nodeset v(xdut.xdivider.sel_low) = {seed_sel_low} v(xdut.xdivider.sel_high) = {seed_sel_high}
.nodeset v(xdut.xpass.adapt_gated) = {seed_adapt_gated}
.nodeset v(xdut.xclamp.excess) = {seed_clamp_excess} v(xdut.xclamp.tail) = {seed_clamp_tail} v(xdut.xclamp.sense_drain) = {seed_clamp_sense_drain} v(xdut.xclamp.sense) = {seed_clamp_sense} v(xdut.xclamp.bias) = {seed_clamp_bias} v(xdut.xclamp.sel_low) = {seed_clamp_sel_low}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x) i(vprobe)
let nominal = 1.2 + 0.6*sel_value
set nominal_text = "$&nominal"
let vmin = 2.5 + 0.5*sel_value
set vmin_text = "$&vmin"
set corner_text = "$&vin_corner"
set vin_list = ( $vmin_text 5.0 )
if (vin_corner > vmin + 1e-3) & (vin_corner < 5.0 - 1e-3)
  set vin_list = ( $vmin_text $corner_text 5.0 )
end
echo -n "" > loop.manifest

* where Newton fails all the same, the transient that finishes the operating point must outlast
* the 9 us and 17 us filters inside the amplifier and the gate bias
optran 1 1 1 100n 300u 0

* seeded nodes
set seed_params = ( seed_x )
set seed_nodes = ( x )
foreach name vg gate fb iamp igate ibleed slew_down slew_up boost_down boost_hold
  set seed_params = ( $seed_params seed_{$name} )
  set seed_nodes = ( $seed_nodes xdut.{$name} )
end
foreach name reference tail fold fold_left mirror cascode_n cascode_p diode_left diode_right source_left source_right
  set seed_params = ( $seed_params seed_{$name} )
  set seed_nodes = ( $seed_nodes xdut.xamp.{$name} )
end
foreach name vs boost_drain lift sense_drain
  set seed_params = ( $seed_params seed_{$name} )
  set seed_nodes = ( $seed_nodes xdut.xpass.{$name} )
end
foreach name pgate stack_top start cascode pullup1 pullup2 pullup3 pullup4 pullup5 pullup6 pullup7 pullup8 pullup9
  set seed_params = ( $seed_params seed_{$name} )
  set seed_nodes = ( $seed_nodes xdut.xbias.{$name} )
end
set seed_params = ( $seed_params seed_sense seed_sel_low seed_sel_high )
set seed_nodes = ( $seed_nodes xdut.xgatebias.sense xdut.xdivider.sel_low xdut.xdivider.sel_high )
set seed_params = ( $seed_params seed_adapt_gated )
set seed_nodes = ( $seed_nodes xdut.xpass.adapt_gated )
foreach name excess tail sense_drain sense bias sel_low
  set seed_params = ( $seed_params seed_clamp_{$name} )
  set seed_nodes = ( $seed_nodes xdut.xclamp.{$name} )
end

foreach vin_value $vin_list
  * from all nodes at zero with the input held and no load
  * 300 us outlasts the start-up and the 9 us and 17 us filters in the amplifier and the gate bias.
  alterparam vin_level = $vin_value
  alterparam load = 0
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

  foreach load_value 0 30e-6 100e-6 300e-6 1e-3
    alterparam load = $load_value
    reset
    op
    let vout_op = v(x)
    set vout_text = "$&vout_op"
    let reference_op = v(xdut.xamp.reference)
    set reference_text = "$&reference_op"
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
      set name = "loop_{$side}_{$vin_value}_{$load_value}"
      wrdata {$name}_v.txt v(x) i(vprobe)
      alterparam tv = 0
      alterparam ti = 1
      reset
      ac dec 20 1e-3 1e9
      wrdata {$name}_i.txt v(x) i(vprobe)
      let cload = 2e-15*$side*$side
      echo "file_v={$name}_v.txt file_i={$name}_i.txt nominal=$nominal_text vin=$vin_value load=$load_value cl=$&cload vout_op=$vout_text ref_op=$reference_text stop=1e9" >> loop.manifest
    end
  end
end
.endc
.end
