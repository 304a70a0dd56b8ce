* solref_vref reference figures
* ---------------------------------------------------------------------------
* ref.sp : DC, line and supply rejection figures of solref_vref
* ---------------------------------------------------------------------------

.param vdd=1.2

* trim codes before the procedure, the nominal ones of design/sizing.toml;
* the procedure in the control section sets each bit's gain with alter
.param r2code=8
.param r4code=8

vsup vdd 0 {vdd} ac 1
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

* bias tap load, the input diode of a bias mirror, its current read through vtap
vtap ibias tap 0
xload tap tap 0 0 sg13_lv_nmos w=0.3u l=10u

* A nodeset near the on state keeps every operating point off the
* zero-current solution, which the startup bench covers.
.nodeset v(vref)=0.5 v(xdut.va)=0.22 v(xdut.vb)=0.22

.control
set num_threads=1

* The line figure is the steepest 10 mV step of VREF, and the default
* reltol lets one step jump by 0.26 mV (tt mismatch sample 36, 125 C).
option reltol=1e-4

* constants, made before any analysis so that every plot sees them
let vnominal = 1.2
let vstep = 0.01

* 1e12 Ohm from every node to ground. Without it the operating point's gmin
* stepping fails at some trim codes and dies (tt sample 30 at the nominal
* codes, one of the first trim tool's runs) and falls to the zero-current
* state. It raises VREF by 0.20 to 0.52 mV against 1e14 Ohm or none (design
* review finding V3, tt, ss_cold_low and ff_hot_high at the nominal codes).
option rshunt=1e12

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

* temperature sweeps outward from 27 C, each point starting from the last
op
dc temp 27 125 1
let vr = v(vref)
let supply = -i(vsup)
let first = vr[0]
let last = vr[length(vr) - 1]
let top = vecmax(vr)
let bottom = vecmin(vr)
let current = vecmax(supply) * 1e6
let points = length(vr)
set vref_v = "$&first"
set vref_hot_v = "$&last"
set highest = "$&top"
set lowest = "$&bottom"
set idd_ua = "$&current"
set points = "$&points"

dc temp 27 -40 -1
let vr = v(vref)
let supply = -i(vsup)
let last = vr[length(vr) - 1]
let top = vecmax(vr)
let bottom = vecmin(vr)
let current = vecmax(supply) * 1e6
let points = length(vr) + $points
set vref_cold_v = "$&last"
if top > $highest
  set highest = "$&top"
end
if bottom < $lowest
  set lowest = "$&bottom"
end
if current > $idd_ua
  set idd_ua = "$&current"
end
if points ne 167
  echo "Error: the temperature sweeps do not cover -40 to 125 C in 1 C steps"
end
let tc = ($highest - $lowest) / ($vref_v * 165) * 1e6
set tc_ppm = "$&tc"

* supply sweeps at three temperatures
set line_mv_v = 0
set vdd_min_v = 0
set psrr_db = -1000
foreach celsius -40 27 125
  option temp = $celsius

  * downward, so the core stays in its on state
  dc vsup 1.32 0.6 -0.01
  let vr = v(vref)
  let points = length(vr)
  if points ne 73
    echo "Error: the supply sweep at $celsius C does not hold its 73 points"
  end
  let at_nominal = (1.32 - vnominal) / vstep
  let reference = vr[at_nominal]

  let slope = 0
  let index = 0
  while index < 37
    let change = abs(vr[index + 1] - vr[index]) / vstep * 1000
    if change > slope
      let slope = change
    end
    let index = index + 1
  end
  if slope > $line_mv_v
    set line_mv_v = "$&slope"
  end

  let index = at_nominal
  let lowest = 1.32 - index * vstep
  let going = 1
  while going > 0
    let index = index + 1
    if index >= 73
      let going = 0
    else
      if abs(vr[index] - reference) > 0.01 * reference
        let going = 0
      else
        let lowest = 1.32 - index * vstep
      end
    end
  end
  if lowest > $vdd_min_v
    set vdd_min_v = "$&lowest"
  end

  ac lin 1 1k 1k
  let gain_db = vecmax(real(db(v(vref))))
  if gain_db > $psrr_db
    set psrr_db = "$&gain_db"
  end
end

echo "r2_code = $r2_code"
echo "r4_code = $r4_code"
echo "vref_v = $vref_v"
echo "vref_cold_v = $vref_cold_v"
echo "vref_hot_v = $vref_hot_v"
echo "tc_ppm = $tc_ppm"
echo "idd_ua = $idd_ua"
echo "line_mv_v = $line_mv_v"
echo "vdd_min_v = $vdd_min_v"
echo "psrr_db = $psrr_db"
.endc

.end
