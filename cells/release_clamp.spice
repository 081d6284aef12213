* Release clamp: sinks from VOUT once the output stands about 3 % above nominal
* SINK is the sink's drain, joined to VOUT one level up; HOLD shorts the pull-down
* boost's output mirror while the clamp conveys.
.subckt release_clamp VIN VOUT SINK VREF SEL IBLEED HOLD GND

* sense string, about 1.55 MOhm
* Six equal units and a seventh of 0.18 unit on top, so the selected tap reads
* 0.6 V at 103 % of nominal (3/6.18 for 1.2 V, 2/6.18 for 1.8 V).
xextra VOUT tap6 GND sky130_fd_pr__res_high_po w=0.35 l=48.4
xunit6 tap6 tap5 GND sky130_fd_pr__res_high_po w=0.35 l=269
xunit5 tap5 tap4 GND sky130_fd_pr__res_high_po w=0.35 l=269
xunit4 tap4 tap3 GND sky130_fd_pr__res_high_po w=0.35 l=269
xunit3 tap3 tap2 GND sky130_fd_pr__res_high_po w=0.35 l=269
xunit2 tap2 tap1 GND sky130_fd_pr__res_high_po w=0.35 l=269
xunit1 tap1 GND GND sky130_fd_pr__res_high_po w=0.35 l=269

* tap switches and SEL decode
xswitch_low tap3 sel_low sense GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_high tap2 SEL sense GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvp sel_low SEL VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn sel_low SEL GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* speed-up capacitors, about 70 fF each
* The tap sees about 400 kOhm against the pair's gates; a capacitor from VOUT sized to
* the gate load keeps the tap's ratio up to tens of MHz. The 1.2 V range's higher ratio
* switches in the second one.
xspeed_high VOUT sense sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xspeed_low VOUT speed_low sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xspeed_switch speed_low sel_low sense GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, 5 uA from a 0.25 uA copy of the bleed reference
xbias_sink bias IBLEED GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_diode bias bias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail tail bias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=5 ad=2.9 as=3.48 pd=22.9 ps=27.48 ; the clamp's gain scales with this current

* input pair, weak inversion
xsense_side sense_pair sense tail tail sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9
xreference_side reference_pair VREF tail tail sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9

* cascodes, gates on ground
* They keep the pair's drain capacitance off the excess node, whose pole sets the
* clamp's loop at 10 pF.
xcascode_sense sense_drain GND sense_pair sense_pair sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode_reference excess GND reference_pair reference_pair sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* subtraction
* Below the trip point the sense side carries more than the reference side and the
* mirror pulls the excess node to ground, so the sink is off. Above it the difference
* flows into the small diode.
xdiode_sense sense_drain sense_drain GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 32 um2 for the trip point's offset
xsubtract excess sense_drain GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as xdiode_sense
xdiode_excess excess excess GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sink, about 95 times the diode
* Twice as wide read 38 to 40 degrees in the clamp's loop at 100 pF (tt and ff_hot, 1.2 V
* range), where its crossover met the main loop's.
xsink SINK excess GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; strong inversion, small gate load
* 50 fF from the sink's drain to its gate splits the excess node's pole from the
* load's; without it the loop read 14 degrees at 10 pF.
xmiller SINK excess sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* boost hold-off, a copy of the sink's drive into the boost's output mirror
xhold HOLD excess GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends release_clamp
