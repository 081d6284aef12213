* oveldo boost loop: Tian probe at the gate drive's break with the pull-down boost conveying
* A deck of its own, so that a failed servo operating point cannot take the inner_loops rows with it.
.csparam sel_value = {sel}
.param vin_low_range = {vdd}
.csparam vin_corner = {sel > 0.5 ? vin_1v8 : vin_low_range}
.param vin_level = 3.3 load = 0 cload_side = 223.6 tv = 1 ti = 0 force = 10u
.param boost_force = 2.5u servo_on = 1 return_current = 0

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
xbias vdd 0 iamp igate ibleed bias_reference
xgatebias vdd vout vg igate 0 gate_bias
xamp vdd 0 fb vref gate iamp error_amp
xpass vdd vg gate vout vout vout x_boost slew_down slew_up boost_down boost_hold ibleed iamp 0 pass_stage
xdivider vout vout fb sel vdd 0 feedback_divider
xclamp vdd vout vout vref sel ibleed boost_hold 0 release_clamp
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

.nodeset v(vout) = {sel > 0.5 ? 1.8 : 1.2} v(xamp.reference) = 0.6 v(xgatebias.sense) = {sel > 0.5 ? 1.8 : 1.2}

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
set vin_list = ( $vmin_text 5.0 )
if (vin_corner > vmin + 1e-3) & (vin_corner < 5.0 - 1e-3)
  set vin_list = ( $vmin_text $corner_text 5.0 )
end
echo -n "" > boost_loop.manifest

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
      alterparam servo_on = 1
      alterparam return_current = 0
      reset
      op
      let servo_current = 60u * tanh((v(fb) - v(vref)) / 60u)
      set servo_text = "$&servo_current"
      alterparam servo_on = 0
      alterparam return_current = $servo_text
      reset
      op
      set op_boost = "vout_op=$&v(vout) ref_op=$&v(xamp.reference) return_current=$servo_text"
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
.endc
.end
