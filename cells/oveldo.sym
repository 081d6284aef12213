v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -70 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 0 60 0 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VIN dir=inout sim_pinnumber=1}
B 5 97.5 -42.5 102.5 -37.5 {name=VOUT dir=out sim_pinnumber=2}
B 5 97.5 -2.5 102.5 2.5 {name=SENSE dir=in sim_pinnumber=3}
B 5 -102.5 -2.5 -97.5 2.5 {name=VREF dir=in sim_pinnumber=4}
B 5 -102.5 37.5 -97.5 42.5 {name=SEL dir=in sim_pinnumber=5}
B 5 -2.5 77.5 2.5 82.5 {name=GND dir=inout sim_pinnumber=6}
T {VIN} -75 -47 0 0 0.2 0.2 {}
T {VREF} -75 -7 0 0 0.2 0.2 {}
T {SEL} -75 33 0 0 0.2 0.2 {}
T {VOUT} 75 -47 0 1 0.2 0.2 {}
T {SENSE} 75 -7 0 1 0.2 0.2 {}
T {GND} -10 40 0 0 0.2 0.2 {}
T {@symname} -27 -12 0 0 0.3 0.3 {}
T {@name} 85 65 0 0 0.2 0.2 {}
