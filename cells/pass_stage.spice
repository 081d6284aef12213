* Follower pre-regulator, pass device and bleed
* MILLER and SLEW are joined to DRAIN and VOUT one level up, and SLEW_DOWN, SLEW_UP and
* BOOST_DOWN are left open there: they let a bench break the Miller and gate-drive loops
* and bias the drive as it is biased while slewing. BOOST_HOLD is the boost's output
* mirror, which the release clamp shorts while it conveys.
.subckt pass_stage VIN VG GATE DRAIN MILLER VOUT SLEW SLEW_DOWN SLEW_UP BOOST_DOWN BOOST_HOLD IBLEED ADAPT GND

* native follower, VS about 0.65 V under VG at 1 mA
* W=200 in 20 fingers of 10 um: VGS at 1 mA stays near 0.65 V with 2 V of body bias
xfollower VIN VG VS GND sky130_fd_pr__nfet_05v0_nvt w=200 l=1 nf=20 ad=29 as=32 pd=234 ps=258

* pass device, n-well on VS
* W/L 1000 gives 1 mA at VSG 1.3 V and VSD 0.3 V at ss, -40 C
xpass DRAIN GATE VS VS sky130_fd_pr__pfet_g5v0d10v5 w=500 l=0.5 nf=50 ad=72.5 as=75.4 pd=529 ps=558

* Miller compensation across the pass, 18 pF
* with the 40 pF of the gate drive below, splits the amplifier pole from the output pole
* down to the bleed alone with 100 pF
xmiller miller_mid MILLER sky130_fd_pr__cap_mim_m3_1 w=95 l=95
* about 2 kOhm in series puts a zero near 4 MHz, above 1/gm of the pass at the bleed alone
* A larger resistor cost the Miller loop its margin at 1 mA and 10 pF, where it crosses near 50 MHz.
xnulling GATE miller_mid GND sky130_fd_pr__res_high_po w=1 l=6

* adaptive bias: one pass finger carries 1/50 of the pass current and three quarters of it is
* drawn from the amplifier's bias input, so the amplifier's currents and bandwidth rise with
* the load; the full copy left a 30 MHz peak at ss, 5 V, 1 mA
xsense sense_drain GATE VS VS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsenseref sense_drain sense_drain GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsenseout adapt_gated sense_drain GND GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
* native cascode with its gate on VOUT: the copy reaches the amplifier only while the
* output is up. With an output short the copy rose to about 250 uA, the amplifier held
* the gate on ground with ten times its normal current, and the output overshot to 120 %
* on release.
xadapt_gate ADAPT VOUT adapt_gated GND sky130_fd_pr__nfet_05v0_nvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* about 3% of the copy lifts the gate against the regenerative part of the loop through the
* bias input, which grows with the copy's share
xliftsink lift sense_drain GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xliftref lift lift VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlift GATE lift VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VG hold-off, 20 pF
* VG rises at 0.1 V/us (2 uA) at power-up and after a brown-out, where it had been held
* at the input: the amplifier then takes the pass gate before the follower lifts VS.
* 10 pF let VS rise 0.6 V within 2 us of the input's return, 115 % at the output.
xvgcap VG GND sky130_fd_pr__cap_mim_m3_1 w=99.98 l=99.98

* bleed mirror, 1 uA in, 10 uA out
* L=4 keeps the ratio within a few percent over VOUT from 1 to 2 V
xbleedref IBLEED IBLEED GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbleed VOUT IBLEED GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 nf=10 ad=2.9 as=3.48 pd=24.6 ps=30.4

* class-AB gate drive
* Two common-gate devices carry VOUT's slew current into GATE through 20 pF each, the
* NMOS pulling GATE down as VOUT falls and the PMOS lifting it as VOUT rises. Their 1 uA
* of standing current flows from VS through both into GND and nets to zero at GATE.
xdrive_sink drive_mirror IBLEED GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of the 1 uA bleed reference
xdrive_mirror drive_mirror drive_mirror VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_source bias_down drive_mirror VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA into the NMOS replica

* pull-down half, NMOS replica and common-gate device on equal 100 kOhm degeneration
xreplica_down bias_down bias_down replica_down GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrreplica_down replica_down GND GND sky130_fd_pr__res_high_po w=0.35 l=100 ; 0.1 V at 1 uA keeps the source clear of ground
xdown GATE bias_down SLEW_DOWN GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; L=0.5 for speed
xrdown SLEW_DOWN GND GND sky130_fd_pr__res_high_po w=0.35 l=100
xcdown SLEW SLEW_DOWN sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* pull-up half, PMOS replica and common-gate device hung from VS
xreplica_sink bias_up IBLEED GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA out of the PMOS replica
xreplica_up bias_up bias_up replica_up replica_up sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrreplica_up VS replica_up GND sky130_fd_pr__res_high_po w=0.35 l=100
xup GATE bias_up SLEW_UP SLEW_UP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the NMOS width for a like gm
xrup VS SLEW_UP GND sky130_fd_pr__res_high_po w=0.35 l=100
xcup SLEW SLEW_UP sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* pull-down boost, off at rest
* A second NMOS common-gate device with 0.5 uA of standing current feeds a mirror that
* first meets a 1.5 uA threshold, so nothing reaches GATE until VOUT falls at about
* 0.1 V/us. Past it the excess reaches GATE four times over. Supply ripple stays far
* under the threshold, so the boost leaves the small-signal loop alone. Eight times over
* left its own loop 21 degrees of margin while conveying.
xcboost_down SLEW BOOST_DOWN sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7 ; 10 pF
xboost_down boost_drain bias_down BOOST_DOWN GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrboost_down BOOST_DOWN GND GND sky130_fd_pr__res_high_po w=0.35 l=200
xboost_pdiode boost_drain boost_drain VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost_pmirror BOOST_HOLD boost_drain VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost_threshold BOOST_HOLD IBLEED GND GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 1.5 uA threshold
xboost_ndiode BOOST_HOLD BOOST_HOLD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_nmirror GATE BOOST_HOLD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four times the diode
.ends pass_stage
