* solref_vref supply step
* ---------------------------------------------------------------------------
* step.sp : ringing of VREF after a 50 mV supply step
* ---------------------------------------------------------------------------

.param vdd=1.2

* trim codes before the procedure, the nominal ones of design/sizing.toml
.param r2code=8
.param r4code=8

* The supply is the corner's value plus two 50 mV steps at 10 us, a rise
* from 50 mV below it and a fall to 50 mV below it, each enabled in turn by
* its source's gain.
vsup base 0 {vdd}
vrise rise 0 pwl(0 -1 10u -1 10.1u 0)
vfall fall 0 pwl(0 0 10u 0 10.1u -1)
erise vdd middle rise 0 0
efall middle base fall 0 0
xdut vdd 0 vref ibias r2_0 r2_1 r2_2 r2_3 r4_0 r4_1 r4_2 r4_3 solref_vref

* trim inputs at CMOS levels that follow the supply
er2_0 r2_0 0 vdd 0 {r2code - 2 * floor(r2code / 2)}
er2_1 r2_1 0 vdd 0 {floor(r2code / 2) - 2 * floor(r2code / 4)}
er2_2 r2_2 0 vdd 0 {floor(r2code / 4) - 2 * floor(r2code / 8)}
er2_3 r2_3 0 vdd 0 {floor(r2code / 8)}
er4_0 r4_0 0 vdd 0 {r4code - 2 * floor(r4code / 2)}
er4_1 r4_1 0 vdd 0 {floor(r4code / 2) - 2 * floor(r4code / 4)}
er4_2 r4_2 0 vdd 0 {floor(r4code / 4) - 2 * floor(r4code / 8)}
er4_3 r4_3 0 vdd 0 {floor(r4code / 8)}

* bias tap load
vtap ibias tap 0
xload tap tap 0 0 sg13_lv_nmos w=0.3u l=10u

* The run's temperature as a voltage, read back after the 27 C procedure.
btemp celsius 0 v = temper
rtemp celsius 0 1

.nodeset v(vref)=0.5 v(xdut.va)=0.22 v(xdut.vb)=0.22

.control
set num_threads=1
option reltol=1e-4

* 1e12 Ohm from every node to ground, as in the ref bench (design review
* finding T3)
option rshunt=1e12

op
let run_celsius = v(celsius)
set celsius = "$&run_celsius"

* ---------------------------------------------------------------------------
* 27 C trim procedure: R2 by the rule, then R4 by search
* ---------------------------------------------------------------------------
* begin trim procedure
* written by python -m solref trim from design/trim.json
set rule_probe_1 = 4
set rule_probe_2 = 12
set rule_probe_r4 = 8
set rule_drawn = 8
set rule_centre = 8.3573869
set rule_width = 0.9866349
set rule_c0 = 0.204873148
set rule_c1 = 0.287983579
set rule_c2 = 0.167843926
set rule_g = "0.845441949 0.879422402 0.916248761 0.956294172 1 1.04789216 1.10060239 1.15889625 1.2237106 1.29620426 1.37782796 1.47042241 1.57635876 1.69874455 1.84173358 2.01100678"

option temp = 27
foreach bit 0 1 2 3
  let level = floor($rule_probe_r4 / 2^$bit) - 2 * floor($rule_probe_r4 / 2^($bit + 1))
  alter er4_$bit gain = $&level
end

* VREF at the two probe codes, and the bias tap current at the second
foreach bit 0 1 2 3
  let level = floor($rule_probe_1 / 2^$bit) - 2 * floor($rule_probe_1 / 2^($bit + 1))
  alter er2_$bit gain = $&level
end
op
set probe_1 = "$&v(vref)"
foreach bit 0 1 2 3
  let level = floor($rule_probe_2 / 2^$bit) - 2 * floor($rule_probe_2 / 2^($bit + 1))
  alter er2_$bit gain = $&level
end
op
set probe_2 = "$&v(vref)"
let current = abs(i(vtap))
set bias = "$&current"

* an operating point below 0.3 V is the zero-current state, or one that did
* not converge (design review finding V4), and voids the run
if $probe_1 < 0.3
  echo "Error: VREF at R2 code $rule_probe_1 is $probe_1 V, the zero-current state"
end
if $probe_2 < 0.3
  echo "Error: VREF at R2 code $rule_probe_2 is $probe_2 V, the zero-current state"
end

* R2 share of the branch current at every code, and the code nearest the target
compose ratio values $rule_g
let b = ($probe_2 - $probe_1) / (ratio[$rule_probe_2] - ratio[$rule_probe_1])
let a = $probe_1 - b * ratio[$rule_probe_1]
let target = $rule_c0 + $rule_c1 * ln($bias / 1e-7) + $rule_c2 * ln($probe_2 / $bias / 1e6)
let share = b * ratio / (a + b * ratio)
let distance = abs(share - target)
let r2 = 0
let code = 1
while code < 16
  if distance[code] < distance[r2]
    let r2 = code
  end
  let code = code + 1
end
set r2_nearest = "$&r2"
set r2_code = "$&r2"

* where the target falls on the codes' shares
let position = 0
if target >= share[15]
  let position = 15
end
let code = 0
while code < 15
  if target >= share[code]
    if target < share[code + 1]
      let position = code + (target - share[code]) / (share[code + 1] - share[code])
    end
  end
  let code = code + 1
end

* A position within the band gives the drawn code, and R4 is searched there.
* Where that search ends on its last code and the nearest code lies above the
* drawn one, or on its first code and the nearest lies below, the nearest
* code is set and R4 searched again. Every op makes a new plot, so whatever
* crosses one is held in set variables.
if abs(position - $rule_centre) <= $rule_width
  set r2_code = $rule_drawn
end
set again = 1
foreach pass 1 2
  if $again = 1
    foreach bit 0 1 2 3
      let level = floor($r2_code / 2^$bit) - 2 * floor($r2_code / 2^($bit + 1))
      alter er2_$bit gain = $&level
    end

* R4: the code whose VREF at 27 C is closest to 0.5 V, the lower on a tie.
* The distance is kept in whole microvolts, which a set variable holds exactly.
    set r4_code = 0
    set closest = 1000000
    foreach r4 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      foreach bit 0 1 2 3
        let level = floor($r4 / 2^$bit) - 2 * floor($r4 / 2^($bit + 1))
        alter er4_$bit gain = $&level
      end
      op
      if v(vref) < 0.3
        echo "Error: VREF at R4 code $r4 is below 0.3 V, the zero-current state"
      end
      let away = floor(abs(v(vref) - 0.5) * 1e6 + 0.5)
      if away < $closest
        set closest = "$&away"
        set r4_code = $r4
      end
    end
    set again = 0
    set towards = 0
    if $r4_code = 15
      if $r2_nearest > $r2_code
        set towards = 1
      end
    end
    if $r4_code = 0
      if $r2_nearest < $r2_code
        set towards = 1
      end
    end
    if $pass = 1
      if $towards = 1
        set r2_code = $r2_nearest
        set again = 1
      end
    end
  end
end
foreach bit 0 1 2 3
  let level = floor($r4_code / 2^$bit) - 2 * floor($r4_code / 2^($bit + 1))
  alter er4_$bit gain = $&level
end
* end trim procedure

option temp = $celsius
op
let supply = v(vdd)
set supply_v = "$&supply"

* rising step, then falling step, each over a 500 us window
set ring_mv = 0
foreach edge rise fall
  alter e$edge gain = 0.05
  tran 0.1u 510u 0 0.5u
  let stop = time[length(time) - 1]
  if stop < 509.9e-6
    echo "Error: the transient ends at $&stop s, before the measure window"
  end
  meas tran top max v(vref) from=410u to=510u
  meas tran bottom min v(vref) from=410u to=510u
  let ring = (top - bottom) * 1000
  echo "ring_mv_$edge = $&ring"
  if ring > $ring_mv
    set ring_mv = "$&ring"
  end
  alter e$edge gain = 0
end

echo "r2_code = $r2_code"
echo "r4_code = $r4_code"
echo "supply_v = $supply_v"
echo "ring_mv = $ring_mv"
.endc

.end
