* oveldo load_step: 10 uA to 1 mA and back, a 2 uA ring-down pulse, and a 1 mA pulse into 10 pF
.csparam sel_value = {sel}
.param vin_low_range = {vdd}
.csparam vin_corner = {sel > 0.5 ? vin_1v8 : vin_low_range}
.param vin_level = 3.3 step_scale = 1 pulse_scale = 0 cap_side = 223.6

vsupply supply 0 pwl(0 0 50u {vin_level})
rsupply supply vdd 1
vreference reference 0 0.6
rreference reference vref 10k
rstrap_high vdd selpin {sel > 0.5 ? 1 : 1e12}
rstrap_low selpin 0 {sel > 0.5 ? 1e12 : 1}

.include cells/oveldo.spice
xdut vdd vout vout vref selpin 0 oveldo

* 100 pF for the steps, 10 pF for the pulse
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w={cap_side} l={cap_side}

* Load currents are shaped as voltages, 1 V for 1 A, so that one deck can switch between the step and
* the pulse schedule with a parameter.
vstep_shape step_shape 0 pwl(0 10u 130u 10u 131u 1m 210u 1m 211u 10u 290u 10u 290.05u 12u)
vpulse_shape pulse_shape 0 pwl(0 0 130u 0 130.01u 1m 130.11u 1m 130.12u 0)
gstep vout 0 step_shape 0 {step_scale}
gpulse vout 0 pulse_shape 0 {pulse_scale}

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
echo -n "" > load_step.manifest
foreach vin_value $vin_list
  alterparam vin_level = $vin_value

  * steps into 100 pF
  alterparam step_scale = 1
  alterparam pulse_scale = 0
  alterparam cap_side = 223.6
  reset
  tran 20n 370u uic
  wrdata load_step_{$vin_value}.txt v(vout)
  echo "file=load_step_{$vin_value}.txt nominal=$nominal_text vin=$vin_value kind=step tau=15e-6 t_on=50e-6 t_rise=130e-6 t_fall=210e-6 t_ring=290e-6 stop=370e-6" >> load_step.manifest

  * pulse into 10 pF from the bleed alone
  alterparam step_scale = 0
  alterparam pulse_scale = 1
  alterparam cap_side = 70.7
  reset
  tran 20n 210u uic
  wrdata load_pulse_{$vin_value}.txt v(vout)
  echo "file=load_pulse_{$vin_value}.txt nominal=$nominal_text vin=$vin_value kind=pulse tau=15e-6 t_on=50e-6 t_pulse=130e-6 stop=210e-6" >> load_step.manifest
end
.endc
.end
