* oveldo inner loops: Tian probes at the Miller, adaptive-bias and gate-drive breaks
.csparam sel_value = {sel}
.param vin_low_range = {vdd}
.csparam vin_corner = {sel > 0.5 ? vin_1v8 : vin_low_range}
.param vin_level = 3.3 load = 0 cload_side = 223.6 tv = 1 ti = 0 force = 10u

vsupply supply 0 {vin_level}
vreference reference 0 0.6

* Three regulators, each with one loop opened where oveldo_core joins the ports of its
* blocks. Each is built from the blocks as oveldo_core builds it, with its route loads.
.include cells/oveldo.spice

* Miller loop: the capacitor's drain end apart from the pass drain
rsupply_m supply vdd_m 1
rreference_m reference vref_m 10k
rstrap_high_m vdd_m sel_m {sel > 0.5 ? 1 : 1e12}
rstrap_low_m sel_m 0 {sel > 0.5 ? 1e12 : 1}
xbias_m vdd_m 0 iamp_m igate_m ibleed_m bias_reference
xgatebias_m vdd_m vout_m vg_m igate_m 0 gate_bias
xamp_m vdd_m 0 fb_m vref_m gate_m iamp_m error_amp
xpass_m vdd_m vg_m gate_m vout_m x_miller vout_m vout_m slew_down_m slew_up_m boost_down_m boost_hold_m ibleed_m iamp_m 0 pass_stage
xdivider_m vout_m vout_m fb_m sel_m vdd_m 0 feedback_divider
xclamp_m vdd_m vout_m vout_m vref_m sel_m ibleed_m boost_hold_m 0 release_clamp
xroutes_m fb_m gate_m vg_m iamp_m vout_m ibleed_m boost_hold_m 0 oveldo_routes
vprobe_miller x_miller vout_m dc 0 ac {tv}
iprobe_miller 0 x_miller dc 0 ac {ti}
xcload_m vout_m 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
iload_m vout_m 0 {load}

* adaptive-bias loop: the sense copy's output apart from the amplifier's bias input
rsupply_a supply vdd_a 1
rreference_a reference vref_a 10k
rstrap_high_a vdd_a sel_a {sel > 0.5 ? 1 : 1e12}
rstrap_low_a sel_a 0 {sel > 0.5 ? 1e12 : 1}
xbias_a vdd_a 0 x_adaptive igate_a ibleed_a bias_reference
xgatebias_a vdd_a vout_a vg_a igate_a 0 gate_bias
xamp_a vdd_a 0 fb_a vref_a gate_a x_adaptive error_amp
xpass_a vdd_a vg_a gate_a vout_a vout_a vout_a vout_a slew_down_a slew_up_a boost_down_a boost_hold_a ibleed_a adapt_a 0 pass_stage
xdivider_a vout_a vout_a fb_a sel_a vdd_a 0 feedback_divider
xclamp_a vdd_a vout_a vout_a vref_a sel_a ibleed_a boost_hold_a 0 release_clamp
xroutes_a fb_a gate_a vg_a x_adaptive vout_a ibleed_a boost_hold_a 0 oveldo_routes
vprobe_adaptive x_adaptive adapt_a dc 0 ac {tv}
iprobe_adaptive 0 x_adaptive dc 0 ac {ti}
xcload_a vout_a 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
iload_a vout_a 0 {load}

* gate-drive loop: the drive capacitors' end apart from VOUT
* The drive's common-gate devices carry {force} more than their standing current, about
* what they carry while slewing, because at rest they read a smaller loop gain. The boost
* is off at rest, as here; the boost_loop bench measures this loop with it conveying.
rsupply_d supply vdd_d 1
rreference_d reference vref_d 10k
rstrap_high_d vdd_d sel_d {sel > 0.5 ? 1 : 1e12}
rstrap_low_d sel_d 0 {sel > 0.5 ? 1e12 : 1}
xbias_d vdd_d 0 iamp_d igate_d ibleed_d bias_reference
xgatebias_d vdd_d vout_d vg_d igate_d 0 gate_bias
xamp_d vdd_d 0 fb_d vref_d gate_d iamp_d error_amp
xpass_d vdd_d vg_d gate_d vout_d vout_d vout_d x_drive slew_down_d slew_up_d boost_down_d boost_hold_d ibleed_d iamp_d 0 pass_stage
xdivider_d vout_d vout_d fb_d sel_d vdd_d 0 feedback_divider
xclamp_d vdd_d vout_d vout_d vref_d sel_d ibleed_d boost_hold_d 0 release_clamp
xroutes_d fb_d gate_d vg_d iamp_d vout_d ibleed_d boost_hold_d 0 oveldo_routes
vprobe_drive x_drive vout_d dc 0 ac {tv}
iprobe_drive 0 x_drive dc 0 ac {ti}
iforce_down slew_down_d 0 {force}
iforce_up vdd_d slew_up_d {force}
xcload_d vout_d 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
iload_d vout_d 0 {load}

* operating point seeds, written by the control section as in the loop bench
.param seed_vout_m = 0 seed_vout_a = 0 seed_vout_d = 0 seed_vg_m = 0 seed_vg_a = 0 seed_vg_d = 0
+ seed_gate_m = 0 seed_gate_a = 0 seed_gate_d = 0 seed_fb_m = 0 seed_fb_a = 0 seed_fb_d = 0
+ seed_iamp_m = 0 seed_iamp_a = 0 seed_iamp_d = 0 seed_igate_m = 0 seed_igate_a = 0 seed_igate_d = 0
+ seed_ibleed_m = 0 seed_ibleed_a = 0 seed_ibleed_d = 0 seed_slew_down_m = 0 seed_slew_down_a = 0 seed_slew_down_d = 0
+ seed_slew_up_m = 0 seed_slew_up_a = 0 seed_slew_up_d = 0 seed_boost_down_m = 0 seed_boost_down_a = 0 seed_boost_down_d = 0
+ seed_reference_m = 0 seed_reference_a = 0 seed_reference_d = 0 seed_tail_m = 0 seed_tail_a = 0 seed_tail_d = 0
+ seed_fold_m = 0 seed_fold_a = 0 seed_fold_d = 0 seed_fold_left_m = 0 seed_fold_left_a = 0 seed_fold_left_d = 0
+ seed_mirror_m = 0 seed_mirror_a = 0 seed_mirror_d = 0 seed_cascode_n_m = 0 seed_cascode_n_a = 0 seed_cascode_n_d = 0
+ seed_cascode_p_m = 0 seed_cascode_p_a = 0 seed_cascode_p_d = 0 seed_diode_left_m = 0 seed_diode_left_a = 0 seed_diode_left_d = 0
+ seed_diode_right_m = 0 seed_diode_right_a = 0 seed_diode_right_d = 0 seed_source_left_m = 0 seed_source_left_a = 0 seed_source_left_d = 0
+ seed_source_right_m = 0 seed_source_right_a = 0 seed_source_right_d = 0 seed_vs_m = 0 seed_vs_a = 0 seed_vs_d = 0
+ seed_boost_drain_m = 0 seed_boost_drain_a = 0 seed_boost_drain_d = 0 seed_boost_hold_m = 0 seed_boost_hold_a = 0 seed_boost_hold_d = 0
+ seed_lift_m = 0 seed_lift_a = 0 seed_lift_d = 0 seed_sense_drain_m = 0 seed_sense_drain_a = 0 seed_sense_drain_d = 0
+ seed_sense_m = 0 seed_sense_a = 0 seed_sense_d = 0 seed_pgate_m = 0 seed_pgate_a = 0 seed_pgate_d = 0
+ seed_stack_top_m = 0 seed_stack_top_a = 0 seed_stack_top_d = 0 seed_start_m = 0 seed_start_a = 0 seed_start_d = 0
+ seed_cascode_m = 0 seed_cascode_a = 0 seed_cascode_d = 0 seed_pullup1_m = 0 seed_pullup1_a = 0 seed_pullup1_d = 0
+ seed_pullup2_m = 0 seed_pullup2_a = 0 seed_pullup2_d = 0 seed_pullup3_m = 0 seed_pullup3_a = 0 seed_pullup3_d = 0
+ seed_pullup4_m = 0 seed_pullup4_a = 0 seed_pullup4_d = 0 seed_pullup5_m = 0 seed_pullup5_a = 0 seed_pullup5_d = 0
+ seed_pullup6_m = 0 seed_pullup6_a = 0 seed_pullup6_d = 0 seed_pullup7_m = 0 seed_pullup7_a = 0 seed_pullup7_d = 0
+ seed_pullup8_m = 0 seed_pullup8_a = 0 seed_pullup8_d = 0 seed_pullup9_m = 0 seed_pullup9_a = 0 seed_pullup9_d = 0
+ seed_sel_low_m = 0 seed_sel_low_a = 0 seed_sel_low_d = 0 seed_sel_high_m = 0 seed_sel_high_a = 0 seed_sel_high_d = 0
+ seed_adapt_gated_m = 0 seed_adapt_gated_a = 0 seed_adapt_gated_d = 0 seed_clamp_excess_m = 0 seed_clamp_excess_a = 0 seed_clamp_excess_d = 0
+ seed_clamp_tail_m = 0 seed_clamp_tail_a = 0 seed_clamp_tail_d = 0 seed_clamp_sense_drain_m = 0 seed_clamp_sense_drain_a = 0 seed_clamp_sense_drain_d = 0
+ seed_clamp_sense_m = 0 seed_clamp_sense_a = 0 seed_clamp_sense_d = 0 seed_clamp_bias_m = 0 seed_clamp_bias_a = 0 seed_clamp_bias_d = 0
+ seed_clamp_sel_low_m = 0 seed_clamp_sel_low_a = 0 seed_clamp_sel_low_d = 0
.nodeset v(vout_m) = {seed_vout_m} v(vout_a) = {seed_vout_a} v(vout_d) = {seed_vout_d}
.nodeset v(vg_m) = {seed_vg_m} v(vg_a) = {seed_vg_a} v(vg_d) = {seed_vg_d}
.nodeset v(gate_m) = {seed_gate_m} v(gate_a) = {seed_gate_a} v(gate_d) = {seed_gate_d}
.nodeset v(fb_m) = {seed_fb_m} v(fb_a) = {seed_fb_a} v(fb_d) = {seed_fb_d}
.nodeset v(iamp_m) = {seed_iamp_m} v(x_adaptive) = {seed_iamp_a} v(iamp_d) = {seed_iamp_d}
.nodeset v(igate_m) = {seed_igate_m} v(igate_a) = {seed_igate_a} v(igate_d) = {seed_igate_d}
.nodeset v(ibleed_m) = {seed_ibleed_m} v(ibleed_a) = {seed_ibleed_a} v(ibleed_d) = {seed_ibleed_d}
.nodeset v(slew_down_m) = {seed_slew_down_m} v(slew_down_a) = {seed_slew_down_a} v(slew_down_d) = {seed_slew_down_d}
.nodeset v(slew_up_m) = {seed_slew_up_m} v(slew_up_a) = {seed_slew_up_a} v(slew_up_d) = {seed_slew_up_d}
.nodeset v(boost_down_m) = {seed_boost_down_m} v(boost_down_a) = {seed_boost_down_a} v(boost_down_d) = {seed_boost_down_d}
.nodeset v(xamp_m.reference) = {seed_reference_m} v(xamp_a.reference) = {seed_reference_a} v(xamp_d.reference) = {seed_reference_d}
.nodeset v(xamp_m.tail) = {seed_tail_m} v(xamp_a.tail) = {seed_tail_a} v(xamp_d.tail) = {seed_tail_d}
.nodeset v(xamp_m.fold) = {seed_fold_m} v(xamp_a.fold) = {seed_fold_a} v(xamp_d.fold) = {seed_fold_d}
.nodeset v(xamp_m.fold_left) = {seed_fold_left_m} v(xamp_a.fold_left) = {seed_fold_left_a} v(xamp_d.fold_left) = {seed_fold_left_d}
.nodeset v(xamp_m.mirror) = {seed_mirror_m} v(xamp_a.mirror) = {seed_mirror_a} v(xamp_d.mirror) = {seed_mirror_d}
.nodeset v(xamp_m.cascode_n) = {seed_cascode_n_m} v(xamp_a.cascode_n) = {seed_cascode_n_a} v(xamp_d.cascode_n) = {seed_cascode_n_d}
.nodeset v(xamp_m.cascode_p) = {seed_cascode_p_m} v(xamp_a.cascode_p) = {seed_cascode_p_a} v(xamp_d.cascode_p) = {seed_cascode_p_d}
.nodeset v(xamp_m.diode_left) = {seed_diode_left_m} v(xamp_a.diode_left) = {seed_diode_left_a} v(xamp_d.diode_left) = {seed_diode_left_d}
.nodeset v(xamp_m.diode_right) = {seed_diode_right_m} v(xamp_a.diode_right) = {seed_diode_right_a} v(xamp_d.diode_right) = {seed_diode_right_d}
.nodeset v(xamp_m.source_left) = {seed_source_left_m} v(xamp_a.source_left) = {seed_source_left_a} v(xamp_d.source_left) = {seed_source_left_d}
.nodeset v(xamp_m.source_right) = {seed_source_right_m} v(xamp_a.source_right) = {seed_source_right_a} v(xamp_d.source_right) = {seed_source_right_d}
.nodeset v(xpass_m.vs) = {seed_vs_m} v(xpass_a.vs) = {seed_vs_a} v(xpass_d.vs) = {seed_vs_d}
.nodeset v(xpass_m.boost_drain) = {seed_boost_drain_m} v(xpass_a.boost_drain) = {seed_boost_drain_a} v(xpass_d.boost_drain) = {seed_boost_drain_d}
.nodeset v(boost_hold_m) = {seed_boost_hold_m} v(boost_hold_a) = {seed_boost_hold_a} v(boost_hold_d) = {seed_boost_hold_d}
.nodeset v(xpass_m.lift) = {seed_lift_m} v(xpass_a.lift) = {seed_lift_a} v(xpass_d.lift) = {seed_lift_d}
.nodeset v(xpass_m.sense_drain) = {seed_sense_drain_m} v(xpass_a.sense_drain) = {seed_sense_drain_a} v(xpass_d.sense_drain) = {seed_sense_drain_d}
.nodeset v(xgatebias_m.sense) = {seed_sense_m} v(xgatebias_a.sense) = {seed_sense_a} v(xgatebias_d.sense) = {seed_sense_d}
.nodeset v(xbias_m.pgate) = {seed_pgate_m} v(xbias_a.pgate) = {seed_pgate_a} v(xbias_d.pgate) = {seed_pgate_d}
.nodeset v(xbias_m.stack_top) = {seed_stack_top_m} v(xbias_a.stack_top) = {seed_stack_top_a} v(xbias_d.stack_top) = {seed_stack_top_d}
.nodeset v(xbias_m.start) = {seed_start_m} v(xbias_a.start) = {seed_start_a} v(xbias_d.start) = {seed_start_d}
.nodeset v(xbias_m.cascode) = {seed_cascode_m} v(xbias_a.cascode) = {seed_cascode_a} v(xbias_d.cascode) = {seed_cascode_d}
.nodeset v(xbias_m.pullup1) = {seed_pullup1_m} v(xbias_a.pullup1) = {seed_pullup1_a} v(xbias_d.pullup1) = {seed_pullup1_d}
.nodeset v(xbias_m.pullup2) = {seed_pullup2_m} v(xbias_a.pullup2) = {seed_pullup2_a} v(xbias_d.pullup2) = {seed_pullup2_d}
.nodeset v(xbias_m.pullup3) = {seed_pullup3_m} v(xbias_a.pullup3) = {seed_pullup3_a} v(xbias_d.pullup3) = {seed_pullup3_d}
.nodeset v(xbias_m.pullup4) = {seed_pullup4_m} v(xbias_a.pullup4) = {seed_pullup4_a} v(xbias_d.pullup4) = {seed_pullup4_d}
.nodeset v(xbias_m.pullup5) = {seed_pullup5_m} v(xbias_a.pullup5) = {seed_pullup5_a} v(xbias_d.pullup5) = {seed_pullup5_d}
.nodeset v(xbias_m.pullup6) = {seed_pullup6_m} v(xbias_a.pullup6) = {seed_pullup6_a} v(xbias_d.pullup6) = {seed_pullup6_d}
.nodeset v(xbias_m.pullup7) = {seed_pullup7_m} v(xbias_a.pullup7) = {seed_pullup7_a} v(xbias_d.pullup7) = {seed_pullup7_d}
.nodeset v(xbias_m.pullup8) = {seed_pullup8_m} v(xbias_a.pullup8) = {seed_pullup8_a} v(xbias_d.pullup8) = {seed_pullup8_d}
.nodeset v(xbias_m.pullup9) = {seed_pullup9_m} v(xbias_a.pullup9) = {seed_pullup9_a} v(xbias_d.pullup9) = {seed_pullup9_d}
.nodeset v(xdivider_m.sel_low) = {seed_sel_low_m} v(xdivider_a.sel_low) = {seed_sel_low_a} v(xdivider_d.sel_low) = {seed_sel_low_d}
.nodeset v(xdivider_m.sel_high) = {seed_sel_high_m} v(xdivider_a.sel_high) = {seed_sel_high_a} v(xdivider_d.sel_high) = {seed_sel_high_d}
.nodeset v(xpass_m.adapt_gated) = {seed_adapt_gated_m} v(xpass_a.adapt_gated) = {seed_adapt_gated_a} v(xpass_d.adapt_gated) = {seed_adapt_gated_d}
.nodeset v(xclamp_m.excess) = {seed_clamp_excess_m} v(xclamp_a.excess) = {seed_clamp_excess_a} v(xclamp_d.excess) = {seed_clamp_excess_d}
.nodeset v(xclamp_m.tail) = {seed_clamp_tail_m} v(xclamp_a.tail) = {seed_clamp_tail_a} v(xclamp_d.tail) = {seed_clamp_tail_d}
.nodeset v(xclamp_m.sense_drain) = {seed_clamp_sense_drain_m} v(xclamp_a.sense_drain) = {seed_clamp_sense_drain_a} v(xclamp_d.sense_drain) = {seed_clamp_sense_drain_d}
.nodeset v(xclamp_m.sense) = {seed_clamp_sense_m} v(xclamp_a.sense) = {seed_clamp_sense_a} v(xclamp_d.sense) = {seed_clamp_sense_d}
.nodeset v(xclamp_m.bias) = {seed_clamp_bias_m} v(xclamp_a.bias) = {seed_clamp_bias_a} v(xclamp_d.bias) = {seed_clamp_bias_d}
.nodeset v(xclamp_m.sel_low) = {seed_clamp_sel_low_m} v(xclamp_a.sel_low) = {seed_clamp_sel_low_a} v(xclamp_d.sel_low) = {seed_clamp_sel_low_d}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x_miller) i(vprobe_miller) v(x_adaptive) i(vprobe_adaptive) v(x_drive) i(vprobe_drive)
save v(vout_m) v(vout_a) v(vout_d) v(xamp_m.reference) v(xamp_a.reference) v(xamp_d.reference)
let nominal = 1.2 + 0.6*sel_value
set nominal_text = "$&nominal"
let vmin = 2.5 + 0.5*sel_value
set vmin_text = "$&vmin"
set corner_text = "$&vin_corner"
set vin_list = ( $vmin_text 5.0 )
if (vin_corner > vmin + 1e-3) & (vin_corner < 5.0 - 1e-3)
  set vin_list = ( $vmin_text $corner_text 5.0 )
end
echo -n "" > inner_loops.manifest

* where Newton fails all the same, the transient that finishes the operating point must outlast
* the 9 us and 17 us filters inside the amplifier and the gate bias
optran 1 1 1 100n 300u 0

* seeded nodes
set seed_params = ( seed_iamp_m seed_iamp_a seed_iamp_d )
set seed_nodes = ( iamp_m x_adaptive iamp_d )
foreach regulator m a d
  foreach name vout vg gate fb igate ibleed slew_down slew_up boost_down boost_hold
    set seed_params = ( $seed_params seed_{$name}_{$regulator} )
    set seed_nodes = ( $seed_nodes {$name}_{$regulator} )
  end
  foreach name reference tail fold fold_left mirror cascode_n cascode_p diode_left diode_right source_left source_right
    set seed_params = ( $seed_params seed_{$name}_{$regulator} )
    set seed_nodes = ( $seed_nodes xamp_{$regulator}.{$name} )
  end
  foreach name vs boost_drain lift sense_drain
    set seed_params = ( $seed_params seed_{$name}_{$regulator} )
    set seed_nodes = ( $seed_nodes xpass_{$regulator}.{$name} )
  end
  foreach name pgate stack_top start cascode pullup1 pullup2 pullup3 pullup4 pullup5 pullup6 pullup7 pullup8 pullup9
    set seed_params = ( $seed_params seed_{$name}_{$regulator} )
    set seed_nodes = ( $seed_nodes xbias_{$regulator}.{$name} )
  end
  set seed_params = ( $seed_params seed_sense_{$regulator} seed_sel_low_{$regulator} seed_sel_high_{$regulator} )
  set seed_nodes = ( $seed_nodes xgatebias_{$regulator}.sense xdivider_{$regulator}.sel_low xdivider_{$regulator}.sel_high )
  set seed_params = ( $seed_params seed_adapt_gated_{$regulator} )
  set seed_nodes = ( $seed_nodes xpass_{$regulator}.adapt_gated )
  foreach name excess tail sense_drain sense bias sel_low
    set seed_params = ( $seed_params seed_clamp_{$name}_{$regulator} )
    set seed_nodes = ( $seed_nodes xclamp_{$regulator}.{$name} )
  end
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

  * Only the bleed alone and 1 mA are measured. The loads between lead Newton there in steps.
  foreach load_value 0 30e-6 100e-6 300e-6 1e-3
    alterparam load = $load_value
    reset
    op
    set op_miller = "vout_op=$&v(vout_m) ref_op=$&v(xamp_m.reference)"
    set op_adaptive = "vout_op=$&v(vout_a) ref_op=$&v(xamp_a.reference)"
    set op_drive = "vout_op=$&v(vout_d) ref_op=$&v(xamp_d.reference)"
    let index = 1
    while index <= $#seed_nodes
      let value = v($seed_nodes[$&index])
      alterparam $seed_params[$&index] = $&value
      let index = index + 1
    end
    let load_now = $load_value
    if (load_now = 0) | (load_now = 1e-3)
      * one op serves both load capacitors
      foreach side 70.7 223.6
        alterparam cload_side = $side
        alterparam tv = 1
        alterparam ti = 0
        reset
        ac dec 20 1e-3 1e9
        set name = "inner_{$side}_{$vin_value}_{$load_value}"
        wrdata {$name}_v.txt v(x_miller) i(vprobe_miller) v(x_adaptive) i(vprobe_adaptive) v(x_drive) i(vprobe_drive)
        alterparam tv = 0
        alterparam ti = 1
        reset
        ac dec 20 1e-3 1e9
        wrdata {$name}_i.txt v(x_miller) i(vprobe_miller) v(x_adaptive) i(vprobe_adaptive) v(x_drive) i(vprobe_drive)
        let cload = 2e-15*$side*$side
        echo "loop=miller file_v={$name}_v.txt file_i={$name}_i.txt nominal=$nominal_text vin=$vin_value load=$load_value cl=$&cload $op_miller stop=1e9" >> inner_loops.manifest
        echo "loop=adaptive file_v={$name}_v.txt file_i={$name}_i.txt nominal=$nominal_text vin=$vin_value load=$load_value cl=$&cload $op_adaptive stop=1e9" >> inner_loops.manifest
        echo "loop=drive file_v={$name}_v.txt file_i={$name}_i.txt nominal=$nominal_text vin=$vin_value load=$load_value cl=$&cload $op_drive stop=1e9" >> inner_loops.manifest
      end
    end
  end
end
.endc
.end
