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
.param seed_x = 0 seed_fold = 0
.nodeset v(x) = {seed_x} v(xdut.xamp.fold) = {seed_fold}
.include $ROOT/benches/regulator_seeds.spice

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
