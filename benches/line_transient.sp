* oveldo line_transient: a brown-out from 5.0 V to 1.5 V and a line step from the range's minimum to 5.0 V
.csparam sel_value = {sel}
.param vin_rest = 5.0 vin_excursion = 1.5 excursion_end = 181u load_current = 0

* input from rest to the excursion at 130 us and back from excursion_end, 1 us edges
vsupply supply 0 pwl(0 0 50u {vin_rest} 130u {vin_rest} 131u {vin_excursion} {excursion_end} {vin_excursion} {excursion_end+1u} {vin_rest})
rsupply supply vdd 1
vreference reference 0 0.6
rreference reference vref 10k
rstrap_high vdd selpin {sel > 0.5 ? 1 : 1e12}
rstrap_low selpin 0 {sel > 0.5 ? 1e12 : 1}

.include cells/oveldo.spice
xdut vdd vout vout vref selpin 0 oveldo

* The current load comes on after the input ramp, because 1 mA into the unpowered output would
* pull it below ground.
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
iload vout 0 pwl(0 0 50u 0 51u {load_current})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
let nominal = 1.2 + 0.6*sel_value
set nominal_text = "$&nominal"
let vmin = 2.5 + 0.5*sel_value
set vmin_text = "$&vmin"
echo -n "" > line_transient.manifest
foreach load_value 0 1e-3
  alterparam load_current = $load_value

  * brown-out: 1.5 V for 50 us
  alterparam vin_rest = 5.0
  alterparam vin_excursion = 1.5
  alterparam excursion_end = 181u
  reset
  tran 20n 301u uic
  wrdata brownout_{$load_value}.txt v(vout)
  echo "file=brownout_{$load_value}.txt nominal=$nominal_text kind=brownout vin=5.0 load=$load_value tau=15e-6 t_on=51e-6 t_drop=130e-6 t_return=181e-6 stop=301e-6" >> line_transient.manifest

  * line step: 5.0 V from 130 to 210 us
  alterparam vin_rest = $vmin_text
  alterparam vin_excursion = 5.0
  alterparam excursion_end = 210u
  reset
  tran 20n 290u uic
  wrdata line_step_{$load_value}.txt v(vout)
  echo "file=line_step_{$load_value}.txt nominal=$nominal_text kind=line_step vin=$vmin_text load=$load_value tau=15e-6 t_on=51e-6 t_up=130e-6 t_down=210e-6 stop=290e-6" >> line_transient.manifest
end
.endc
.end
