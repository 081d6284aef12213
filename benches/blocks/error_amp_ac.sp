* error_amp open-loop bench

* paths from the run folder build/work/amp; swap tt for ss or ff
.include ../../corners/tt.spice
.include ../../../cells/error_amp.spice

* VIN and the servo target for OUT
.param vdd=3.3 vt=0.5

* amplifier under test
vin vin 0 {vdd}
iamp iamp 0 2u
vinp inp 0 0.6 ac 1
x1 vin 0 inp inn out iamp error_amp
cl out 0 2p

* DC servo
* The 1 G / 1 F low pass holds OUT at vt in DC and leaves the loop open at every AC
* point from 0.1 Hz up.
rservo out filtered 1g
cservo filtered 0 1
vshift inn filtered {0.6-vt}

* output current
vin2 vin2 0 {vdd}
iamp2 iamp2 0 2u
vinp2 inp2 0 0.6
vinn2 inn2 0 0.6
vout2 out2 0 {vdd/2}
x2 vin2 0 inp2 inn2 out2 iamp2 error_amp

.control
set num_threads=1

* operating point
op
let supply = -1e6 * i(vin)
let offset = 1e3 * (v(inp) - v(inn))
set vin_dc = $&v(vin)
echo "supply current incl. IAMP (uA): $&supply"
echo "input offset at OUT $&v(out) V (mV): $&offset"

* open loop at 0.5 V and 0.15 V
foreach level 0.5 0.15
  alterparam vt = $level
  reset
  ac dec 40 0.1 1g
  let gain = v(out) / (v(inp) - v(inn))
  let gain_db = db(gain)
  let phase = 180 / pi * cph(gain)
  meas ac dc_gain find gain_db at=0.1
  meas ac ugf when gain_db=0
  meas ac phase_ugf find phase at=ugf
  let margin = 180 + phase_ugf
  echo "OUT $level V: dc gain $&dc_gain dB, unity gain $&ugf Hz, phase margin $&margin deg"
end

* output floor and high limit
* Gain at 0.1 Hz along a sweep of the servo target; each limit is interpolated at 40 dB.
set floor = none
set last_out = 0
set last_gain = 0
set level = 0.4
while $level > 0.045
  alterparam vt = $level
  reset
  op
  set out_dc = $&v(out)
  ac lin 1 0.1 0.1
  let gain_db = db(v(out) / (v(inp) - v(inn)))
  if gain_db < 40
    if $last_gain > 0
      let cross = $out_dc + (40 - gain_db) * ($last_out - $out_dc) / ($last_gain - gain_db)
      set floor = $&cross
    end
    break
  end
  set last_out = $out_dc
  set last_gain = $&gain_db
  let next = $level - 0.005
  set level = $&next
end
echo "output floor, 40 dB (V): $floor"

set high = none
set last_out = 0
set last_gain = 0
let next = $vin_dc - 1
set level = $&next
while $level < $vin_dc - 0.02
  alterparam vt = $level
  reset
  op
  set out_dc = $&v(out)
  ac lin 1 0.1 0.1
  let gain_db = db(v(out) / (v(inp) - v(inn)))
  if gain_db < 40
    if $last_gain > 0
      let cross = $last_out + ($last_gain - 40) * ($out_dc - $last_out) / ($last_gain - gain_db)
      set high = $&cross
    end
    break
  end
  set last_out = $out_dc
  set last_gain = $&gain_db
  let next = $level + 0.01
  set level = $&next
end
echo "output high, 40 dB (V): $high"

* output current at mid supply
alter vinp2 dc = 0.9
op
let current = 1e6 * i(vout2)
set sourcing = $&current
alter vinp2 dc = 0.3
op
let current = -1e6 * i(vout2)
echo "output current source / sink (uA): $sourcing / $&current"
.endc

.end
