* oveldo sense_open: SENSE left unconnected, bleed alone and 1 mA
.csparam sel_value = {sel}
.param vin_low_range = {vdd}
.csparam vin_corner = {sel > 0.5 ? vin_1v8 : vin_low_range}
.param vin_level = 5.0

vsupply supply 0 pwl(0 0 50u {vin_level})
rsupply supply vdd 1
vreference reference 0 0.6
rreference reference vref 10k
rstrap_high vdd selpin {sel > 0.5 ? 1 : 1e12}
rstrap_low selpin 0 {sel > 0.5 ? 1e12 : 1}

* SENSE reaches nothing but the cell's own tie to VOUT
.include cells/oveldo.spice
xdut vdd vout sense_open vref selpin 0 oveldo

xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
iload vout 0 pwl(0 0 200u 0 201u 1m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
let nominal = 1.2 + 0.6*sel_value
set nominal_text = "$&nominal"
let vmin = 2.5 + 0.5*sel_value
set vmin_text = "$&vmin"
set corner_text = "$&vin_corner"
set vin_list = ( $vmin_text 5.0 )
if (vin_corner > vmin + 1e-3) & (vin_corner < 5.0 - 1e-3)
  set vin_list = ( $vmin_text $corner_text 5.0 )
end
echo -n "" > sense_open.manifest
foreach vin_value $vin_list
  alterparam vin_level = $vin_value
  reset
  tran 100n 300u uic
  wrdata sense_open_{$vin_value}.txt v(vout)
  echo "file=sense_open_{$vin_value}.txt nominal=$nominal_text vin=$vin_value load=0 t0=150e-6 t1=200e-6 stop=300e-6" >> sense_open.manifest
  echo "file=sense_open_{$vin_value}.txt nominal=$nominal_text vin=$vin_value load=1e-3 t0=280e-6 t1=300e-6 stop=300e-6" >> sense_open.manifest
end
.endc
.end
