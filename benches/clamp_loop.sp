* oveldo clamp loop: Tian probe at the release clamp's sink with the clamp conveying
.csparam sel_value = {sel}
.param vin_low_range = {vdd}
.csparam vin_corner = {sel > 0.5 ? vin_1v8 : vin_low_range}
.param vin_level = 3.3 load = 0 cload_side = 223.6 tv = 1 ti = 0
.param offset = 20m force = 0 boost_force = 0 servo_on = 1 return_current = 0

vsupply supply 0 {vin_level}
vreference reference 0 0.6
rsupply supply vdd 1
rreference reference vref 10k
rstrap_high vdd sel {sel > 0.5 ? 1 : 1e12}
rstrap_low sel 0 {sel > 0.5 ? 1e12 : 1}

* One regulator built from the blocks as oveldo_core builds it. The clamp reads its own
* reference, {offset} under 0.6 V, so it conveys some tens of uA with the output in
* regulation, and its sink is apart from VOUT for the probe.
.include cells/oveldo.spice
vclamp_reference clamp_reference_source 0 {0.6 - offset}
rclamp_reference clamp_reference_source clamp_reference 10k
xbias vdd 0 iamp igate ibleed bias_reference
xgatebias vdd vout vg igate 0 gate_bias
xamp vdd 0 fb vref gate iamp error_amp
xpass vdd vg gate vout vout vout vout slew_down slew_up boost_down boost_hold ibleed iamp 0 pass_stage
xdivider vout vout fb sel vdd 0 feedback_divider
xclamp vdd vout x_clamp clamp_reference sel ibleed boost_hold 0 release_clamp
xroutes fb gate vg iamp vout ibleed boost_hold 0 oveldo_routes
vprobe_clamp x_clamp vout dc 0 ac {tv}
iprobe_clamp 0 x_clamp dc 0 ac {ti}
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
iload vout 0 {load}

* With the boost forced, the drive's halves carry {force} more than their standing
* current and the boost's common-gate device {boost_force} more, as in the boost_loop
* bench: the state of a fast fall of the output, which the clamp itself causes.
iforce_down slew_down 0 {force}
iforce_up vdd slew_up {force}
iforce_boost boost_down 0 {boost_force}

* where the clamp's hold-off leaves some of the boost's excess, a first operating point
* lets a source into GATE carry it, as in the boost_loop bench
bservo vdd gate i = {servo_on} * 60u * tanh((v(fb) - v(vref)) / 60u)
ireturn vdd gate {return_current}

.nodeset v(vout) = {sel > 0.5 ? 1.8 : 1.2} v(xamp.reference) = 0.6 v(xgatebias.sense) = {sel > 0.5 ? 1.8 : 1.2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x_clamp) i(vprobe_clamp) v(vout) v(xamp.reference) v(fb) v(vref)
let nominal = 1.2 + 0.6*sel_value
set nominal_text = "$&nominal"
let vmin = 2.5 + 0.5*sel_value
set vmin_text = "$&vmin"
set corner_text = "$&vin_corner"
set vin_list = ( $vmin_text 5.0 )
if (vin_corner > vmin + 1e-3) & (vin_corner < 5.0 - 1e-3)
  set vin_list = ( $vmin_text $corner_text 5.0 )
end
echo -n "" > clamp_loop.manifest

* where Newton fails, the transient that finishes the operating point must outlast the
* 9 us and 17 us filters inside the amplifier and the gate bias
optran 1 1 1 100n 300u 0
foreach boost_value 0 1
  foreach side 70.7 223.6
    foreach vin_value $vin_list
      foreach load_value 0 1e-3
        alterparam cload_side = $side
        alterparam vin_level = $vin_value
        alterparam load = $load_value
        let drive_force = 10e-6 * $boost_value
        let boost_force_value = 2.5e-6 * $boost_value
        set drive_text = "$&drive_force"
        set boost_text = "$&boost_force_value"
        alterparam force = $drive_text
        alterparam boost_force = $boost_text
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
        let clamp_current = -i(vprobe_clamp)
        set op_clamp = "vout_op=$&v(vout) ref_op=$&v(xamp.reference) clamp_op=$&clamp_current return_current=$servo_text"
        ac dec 20 1e-3 1e9
        set name = "clamp_{$boost_value}_{$side}_{$vin_value}_{$load_value}"
        wrdata {$name}_v.txt v(x_clamp) i(vprobe_clamp)
        alterparam tv = 0
        alterparam ti = 1
        reset
        ac dec 20 1e-3 1e9
        wrdata {$name}_i.txt v(x_clamp) i(vprobe_clamp)
        let cload = 2e-15*$side*$side
        echo "loop=clamp file_v={$name}_v.txt file_i={$name}_i.txt nominal=$nominal_text vin=$vin_value load=$load_value cl=$&cload boost=$boost_value $op_clamp stop=1e9" >> clamp_loop.manifest
      end
    end
  end
end
.endc
.end
