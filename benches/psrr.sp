* oveldo psrr: supply to output transfer
.csparam sel_value = {sel}
.param vin_low_range = {vdd}
.csparam vin_corner = {sel > 0.5 ? vin_1v8 : vin_low_range}
.param vin_level = 3.3 load = 1m cload_side = 70.7

vsupply supply 0 dc {vin_level} ac 1
rsupply supply vdd 1
vreference reference 0 0.6
rreference reference vref 10k
rstrap_high vdd selpin {sel > 0.5 ? 1 : 1e12}
rstrap_low selpin 0 {sel > 0.5 ? 1e12 : 1}

.include cells/oveldo.spice
xdut vdd vout vout vout vout vref selpin 0 oveldo_core

xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
iload vout 0 {load}

* operating point seeds, written by the control section as in the loop bench
.param seed_vout = 0
.nodeset v(vout) = {seed_vout}
.include $ROOT/benches/regulator_seeds.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vdd)
let nominal = 1.2 + 0.6*sel_value
set nominal_text = "$&nominal"
let vmin = 2.5 + 0.5*sel_value
set vmin_text = "$&vmin"
set corner_text = "$&vin_corner"
set vin_list = ( $vmin_text 5.0 )
if (vin_corner > vmin + 1e-3) & (vin_corner < 5.0 - 1e-3)
  set vin_list = ( $vmin_text $corner_text 5.0 )
end
echo -n "" > psrr.manifest

* where Newton fails all the same, the transient that finishes the operating point must outlast
* the 9 us and 17 us filters inside the amplifier and the gate bias
optran 1 1 1 100n 300u 0

* seeded nodes
set seed_params = ( seed_vout )
set seed_nodes = ( vout )
foreach name vg gate fb iamp igate ibleed slew_down slew_up boost_down boost_hold
  set seed_params = ( $seed_params seed_{$name} )
  set seed_nodes = ( $seed_nodes xdut.{$name} )
end
foreach name reference tail fold_left mirror cascode_n cascode_p diode_left diode_right source_left source_right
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

* 10 kHz at 1 mA from the minimum, the corner's and 5.0 V input; 1 MHz from 3.0 V at the bleed
* alone and at 1 mA
set psrr_list = ( $vin_list )
if (vmin > 3.0 + 1e-3) | (vmin < 3.0 - 1e-3)
  set psrr_list = ( $vin_list 3.0 )
end
foreach vin_value $psrr_list
  * from all nodes at zero with the input held and no load, then the loads in steps, as in the loop
  * bench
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
    let vout_op = v(vout)
    set vout_text = "$&vout_op"
    let reference_op = v(xdut.xamp.reference)
    set reference_text = "$&reference_op"
    let index = 1
    while index <= $#seed_nodes
      let value = v($seed_nodes[$&index])
      alterparam $seed_params[$&index] = $&value
      let index = index + 1
    end

    * which figures this point serves: 10 kHz at 1 mA on the range's inputs, 1 MHz from 3.0 V
    let at_3v = abs($vin_value - 3.0) lt 1e-3
    let extra_3v = at_3v * (abs(vmin - 3.0) gt 1e-3)
    let loaded = $load_value gt 0.5e-3
    let use_10k = loaded * (1 - extra_3v)
    let use_1meg = at_3v * ((loaded + ($load_value lt 1e-12)) gt 0)
    set use = "none"
    if use_10k
      set use = "10k"
    end
    if use_1meg
      set use = "1meg"
    end
    if use_10k * use_1meg
      set use = "both"
    end
    if use_10k + use_1meg
      foreach side 70.7 223.6
        alterparam cload_side = $side
        reset
        ac dec 20 100 1e8
        set name = "psrr_{$side}_{$use}_{$vin_value}_{$load_value}"
        wrdata {$name}.txt v(vout) v(vdd)
        let cload = 2e-15*$side*$side
        echo "file={$name}.txt nominal=$nominal_text vin=$vin_value load=$load_value cl=$&cload vout_op=$vout_text ref_op=$reference_text use=$use stop=1e8" >> psrr.manifest
      end
    end
  end
end
.endc
.end
