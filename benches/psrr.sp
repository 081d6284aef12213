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
xdut vdd vout vout vref selpin 0 oveldo

xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
iload vout 0 {load}

* start the operating point near regulation; start-up has benches of its own
.nodeset v(vout) = {sel > 0.5 ? 1.8 : 1.2}
.nodeset v(xdut.xcore.xamp.reference) = 0.6 v(xdut.xcore.xgatebias.sense) = {sel > 0.5 ? 1.8 : 1.2}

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

* where Newton fails, the transient that finishes the operating point must outlast the 9 us and
* 17 us filters inside the amplifier and the gate bias
optran 1 1 1 100n 300u 0

* 10 kHz at 1 mA from the minimum, the corner's and 5.0 V input; 1 MHz from 3.0 V at the bleed
* alone and at 1 mA
compose vin_values values $vin_list 3.0 3.0
let count = length(vin_values)
let count_10k = count - 2
foreach side 70.7 223.6
  let index = 0
  while index < count
    let vin_value = vin_values[index]
    let load_value = 1e-3
    if index = count_10k
      let load_value = 0
    end
    set vin_text = "$&vin_value"
    set load_text = "$&load_value"
    set use = "1meg"
    if index < count_10k
      set use = "10k"
    end
    alterparam cload_side = $side
    alterparam vin_level = $vin_text
    alterparam load = $load_text
    reset
    op
    let vout_op = v(vout)
    set vout_text = "$&vout_op"
    let reference_op = v(xdut.xcore.xamp.reference)
    set reference_text = "$&reference_op"
    ac dec 20 100 1e8
    set name = "psrr_{$side}_{$use}_{$vin_text}_{$load_text}"
    wrdata {$name}.txt v(vout) v(vdd)
    let cload = 2e-15*$side*$side
    echo "file={$name}.txt nominal=$nominal_text vin=$vin_text load=$load_text cl=$&cload vout_op=$vout_text ref_op=$reference_text use=$use stop=1e8" >> psrr.manifest
    let index = index + 1
  end
end
.endc
.end
