* Follower pre-regulator, pass device and bleed
.subckt pass_stage VIN VG GATE DRAIN VOUT IBLEED ADAPT GND

* native follower, VS about 0.65 V under VG at 1 mA
* W=200 in 20 fingers of 10 um: VGS at 1 mA stays near 0.65 V with 2 V of body bias
xfollower VIN VG VS GND sky130_fd_pr__nfet_05v0_nvt w=200 l=1 nf=20 ad=29 as=32 pd=234 ps=258

* pass device, n-well on VS
* W/L 1000 gives 1 mA at VSG 1.3 V and VSD 0.3 V at ss, -40 C
xpass DRAIN GATE VS VS sky130_fd_pr__pfet_g5v0d10v5 w=500 l=0.5 nf=50 ad=72.5 as=75.4 pd=529 ps=558

* Miller compensation across the pass, 28 pF
* splits the amplifier pole from the output pole down to the bleed alone with 100 pF
xmiller miller_mid DRAIN sky130_fd_pr__cap_mim_m3_1 w=118 l=118
* about 5 kOhm in series puts a zero near 1.1 MHz, above 1/gm of the pass at the bleed alone
xnulling GATE miller_mid GND sky130_fd_pr__res_high_po w=1 l=15

* adaptive bias: one pass finger carries 1/50 of the pass current and half of that is drawn from
* the amplifier's bias input, so the amplifier's currents and bandwidth rise with the load
xsense sense_drain GATE VS VS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsenseref sense_drain sense_drain GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsenseout ADAPT sense_drain GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* about 2% of the copy lifts the gate, so the loop through the bias input is degenerative
xliftsink lift sense_drain GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xliftref lift lift VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlift GATE lift VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VG hold-off, 10 pF
* VG rises at 0.2 V/us at power-up, so the amplifier takes the pass gate before the follower lifts VS
xvgcap VG GND sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

* bleed mirror, 1 uA in, 10 uA out
* L=4 keeps the ratio within a few percent over VOUT from 1 to 2 V
xbleedref IBLEED IBLEED GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbleed VOUT IBLEED GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 nf=10 ad=2.9 as=3.48 pd=24.6 ps=30.4

* estimated wire loads
cwire_vs VS GND 100f
cwire_gate GATE GND 20f
cwire_vg VG GND 10f
cwire_bias IBLEED GND 5f
cwire_sense sense_drain GND 5f
cwire_lift lift GND 5f
cwire_miller miller_mid GND 10f
.ends pass_stage
