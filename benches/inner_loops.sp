* oveldo inner loops: Tian probes at the Miller, adaptive-bias and gate-drive breaks
.csparam sel_value = {sel}
.param vin_low_range = {vdd}
.csparam vin_corner = {sel > 0.5 ? vin_1v8 : vin_low_range}
.param vin_level = 3.3 load = 0 cload_side = 223.6 tv = 1 ti = 0 force = 10u

vsupply supply 0 {vin_level}
vreference reference 0 0.6

* Three regulators, each with one loop opened where oveldo_core joins the ports of its
* blocks. Each is built from the blocks as oveldo_core builds it.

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
vprobe_drive x_drive vout_d dc 0 ac {tv}
iprobe_drive 0 x_drive dc 0 ac {ti}
iforce_down slew_down_d 0 {force}
iforce_up vdd_d slew_up_d {force}
xcload_d vout_d 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
iload_d vout_d 0 {load}

* start the operating point near regulation
.nodeset v(vout_m) = {sel > 0.5 ? 1.8 : 1.2} v(vout_a) = {sel > 0.5 ? 1.8 : 1.2} v(vout_d) = {sel > 0.5 ? 1.8 : 1.2}
.nodeset v(xamp_m.reference) = 0.6 v(xamp_a.reference) = 0.6 v(xamp_d.reference) = 0.6
.nodeset v(xgatebias_m.sense) = {sel > 0.5 ? 1.8 : 1.2} v(xgatebias_a.sense) = {sel > 0.5 ? 1.8 : 1.2}
.nodeset v(xgatebias_d.sense) = {sel > 0.5 ? 1.8 : 1.2}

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

* where Newton fails, the transient that finishes the operating point must outlast the
* 9 us and 17 us filters inside the amplifier and the gate bias
optran 1 1 1 100n 300u 0
foreach side 70.7 223.6
  foreach vin_value $vin_list
    foreach load_value 0 1e-3
      alterparam cload_side = $side
      alterparam vin_level = $vin_value
      alterparam load = $load_value
      alterparam tv = 1
      alterparam ti = 0
      reset
      op
      set op_miller = "vout_op=$&v(vout_m) ref_op=$&v(xamp_m.reference)"
      set op_adaptive = "vout_op=$&v(vout_a) ref_op=$&v(xamp_a.reference)"
      set op_drive = "vout_op=$&v(vout_d) ref_op=$&v(xamp_d.reference)"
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
.endc
.end
