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

* start the operating point near regulation; start-up has benches of its own
.nodeset v(x) = {sel > 0.5 ? 1.8 : 1.2}
.nodeset v(xdut.xamp.reference) = 0.6 v(xdut.xgatebias.sense) = {sel > 0.5 ? 1.8 : 1.2}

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

* where Newton fails, the transient that finishes the operating point must outlast the 9 us and
* 17 us filters inside the amplifier and the gate bias
optran 1 1 1 100n 300u 0
foreach side 70.7 223.6
  foreach vin_value $vin_list
    foreach load_value 0 30e-6 100e-6 300e-6 1e-3
      alterparam cload_side = $side
      alterparam vin_level = $vin_value
      alterparam load = $load_value
      alterparam tv = 1
      alterparam ti = 0
      reset
      op
      let vout_op = v(x)
      set vout_text = "$&vout_op"
      let reference_op = v(xdut.xamp.reference)
      set reference_text = "$&reference_op"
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
