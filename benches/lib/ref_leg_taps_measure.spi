* Reference leg tap ratio. The deck feeds top with 50 uA, drives the margin selects from the
* sources vmargin0 (low tap, at vccd to begin with), vmargin1 and vmargin2 (normal and high
* taps, at 0), and names the selected tap's node sense.
.control

* low tap
destroy all
op
let level = @vmargin0[dc]
if level gt 0
  let tap = v(sense)
  set low_v = $&tap
end
let supply = v(vccd)
set high_level = $&supply

* normal tap
alter vmargin0 dc = 0
alter vmargin1 dc = $high_level
destroy all
op
let level = @vmargin1[dc]
if level gt 0
  let tap = v(sense)
  set normal_v = $&tap
end

* high tap
alter vmargin1 dc = 0
alter vmargin2 dc = $high_level
destroy all
op
let level = @vmargin2[dc]
if level gt 0
  let tap = v(sense)
  set high_v = $&tap
end

* An operating point that did not run leaves its variable unset, and then no figure is printed.
let complete = 0
if $?low_v
  if $?normal_v
    if $?high_v
      let complete = 1
    end
  end
end
if complete eq 0
  echo "ref_leg_taps_measure: an operating point is missing"
else
  let lower_span = ($normal_v) - ($low_v)
  let upper_span = ($high_v) - ($normal_v)
  if lower_span gt 0
    let tap_ratio_error_pct = (upper_span / lower_span / 2 - 1) * 100
    * the deck's string current
    let normal_ohm = ($normal_v) / 50e-6
    print tap_ratio_error_pct normal_ohm
  else
    echo "ref_leg_taps_measure: the normal tap is not above the low tap"
  end
end
.endc
