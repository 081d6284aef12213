* bias_reference start-up from all nodes at zero, 10 us and 1 ms input ramps

.param tramp=10u
.option method=gear

* Supply ramp
vsupply source 0 pwl(0 0 {tramp} {vdd})
rsupply source supply 1

* Reference under test
xbias supply 0 iamp igate ibleed bias_reference

* Regulator loads
xamp load_amp load_amp supply supply sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vamp load_amp iamp dc 0
xgate igate igate supply supply sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbleed ibleed ibleed 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vamp)

* Trapezoidal integration rings point to point on i(vamp) through the diode
* load and never settles; gear does not.
tran 10n 120u uic
wrdata bias_10u.txt i(vamp)
echo "file=bias_10u.txt tau=15e-6 t_end=1e-05 expected=2e-6 stop=120e-6" > bias_start.manifest

alterparam tramp=1m
reset
tran 200n 1.1m uic
wrdata bias_1m.txt i(vamp)
echo "file=bias_1m.txt tau=15e-6 t_end=1e-03 expected=2e-6 stop=1.1e-3" >> bias_start.manifest
.endc

.end
