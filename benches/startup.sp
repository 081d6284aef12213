* oveldo startup: input ramps from zero, a held input and output shorts
.csparam sel_value = {sel}
.param vin_low_range = {vdd}
.csparam vin_corner = {sel > 0.5 ? vin_1v8 : vin_low_range}
.param vin_level = 3.3 ramp = 10u rload = 1e12 short_start = 1 short_end = 2

vsupply supply 0 pwl(0 0 {ramp} {vin_level})
rsupply supply vdd 1
vreference reference 0 0.6
rreference reference vref 10k
rstrap_high vdd selpin {sel > 0.5 ? 1 : 1e12}
rstrap_low selpin 0 {sel > 0.5 ? 1e12 : 1}

.include cells/oveldo.spice
xdut vdd vout vout vref selpin 0 oveldo

* load and a 1 Ohm short driven by the bench
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
rload vout 0 {rload}
vshort_control short_control 0 pwl(0 0 {short_start} 0 {short_start+10n} 1 {short_end} 1 {short_end+10n} 0)
sshort vout 0 short_control 0 output_short
.model output_short sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) i(vsupply)
let nominal = 1.2 + 0.6*sel_value
let resistive = nominal/1e-3
set nominal_text = "$&nominal"
set resistive_text = "$&resistive"
echo -n "" > startup.manifest

* 10 us ramps to 3.3 V, 5.0 V and the corner's input, bleed alone and 1 mA
* Each runs from all nodes at zero and again from the operating point at no input, where
* the bench reference has already charged the amplifier's reference filter.
set ramp_list = ( 3.3 5.0 )
if (abs(vin_corner - 3.3) > 1e-3) & (abs(vin_corner - 5.0) > 1e-3)
  set ramp_list = ( 3.3 5.0 $&vin_corner )
end
foreach vin_value $ramp_list
  foreach load_value 1e12 $resistive_text
    alterparam vin_level = $vin_value
    alterparam rload = $load_value
    reset
    tran 20n 150u uic
    wrdata startup_{$vin_value}_{$load_value}.txt v(vout)
    echo "file=startup_{$vin_value}_{$load_value}.txt nominal=$nominal_text kind=ramp reference=empty tau=15e-6 t0=0 t_short=0 stop=150e-6" >> startup.manifest
    reset
    tran 20n 150u
    wrdata startup_{$vin_value}_{$load_value}_present.txt v(vout)
    echo "file=startup_{$vin_value}_{$load_value}_present.txt nominal=$nominal_text kind=ramp reference=present tau=15e-6 t0=0 t_short=0 stop=150e-6" >> startup.manifest
  end
end

* 100 us ramp to 3.3 V, bleed alone, printed from both starting states
alterparam vin_level = 3.3
alterparam rload = 1e12
alterparam ramp = 100u
reset
tran 20n 250u uic
wrdata startup_slow.txt v(vout)
echo "file=startup_slow.txt nominal=$nominal_text kind=slow_ramp reference=empty tau=15e-6 t0=0 stop=250e-6" >> startup.manifest
reset
tran 20n 250u
wrdata startup_slow_present.txt v(vout)
echo "file=startup_slow_present.txt nominal=$nominal_text kind=slow_ramp reference=present tau=15e-6 t0=0 stop=250e-6" >> startup.manifest

* input held at 3.3 V from the zero state
alterparam vin_level = 3.3
alterparam ramp = 1n
alterparam rload = 1e12
reset
tran 20n 150u uic
wrdata startup_held.txt v(vout)
echo "file=startup_held.txt nominal=$nominal_text kind=held tau=15e-6 t0=0 t_short=0 stop=150e-6" >> startup.manifest

* 10 us output short at 1 mA, released at 70 us
alterparam ramp = 10u
alterparam rload = $resistive_text
alterparam short_start = 60u
alterparam short_end = 70u
reset
tran 20n 220u uic
wrdata startup_short.txt v(vout)
echo "file=startup_short.txt nominal=$nominal_text kind=short tau=15e-6 t0=0 t_short=70e-6 stop=220e-6" >> startup.manifest

* 100 us output short at 5.0 V, released in 10 ns at 180 us, bleed alone and 1 mA
alterparam vin_level = 5.0
alterparam short_start = 80u
alterparam short_end = 180u
foreach load_value 1e12 $resistive_text
  alterparam rload = $load_value
  reset
  tran 20n 280u uic
  wrdata startup_release_{$load_value}.txt v(vout) i(vsupply)
  echo "file=startup_release_{$load_value}.txt nominal=$nominal_text kind=short_release tau=15e-6 t0=0 t_short=80e-6 t_release=180e-6 stop=280e-6" >> startup.manifest
end
.endc
.end
