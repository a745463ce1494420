* Capacitance on com and sense, from the admittance that a small AC current into each net meets at
* the operating point. The deck instantiates the core as xcore and feeds xcore.com and xcore.sense
* from the current sources icom and isense, both at ac 0.
.control

* The comparator's 10 kOhm and 0.5 pF input network rolls the figure off from about 300 kHz, and
* nodes held only by off devices move it below 1 kHz, so the two frequencies are 10 and 100 kHz.
set f_low = 1e4
set f_high = 1e5

* com
alter @icom[acmag] = 1
destroy all
ac lin 1 $f_low $f_low
let cap_ff = imag(1/v(xcore.com)) / (2*pi*$f_low) * 1e15
set com_low = $&cap_ff
destroy all
ac lin 1 $f_high $f_high
let cap_ff = imag(1/v(xcore.com)) / (2*pi*$f_high) * 1e15
set com_high = $&cap_ff
alter @icom[acmag] = 0

* sense
alter @isense[acmag] = 1
destroy all
ac lin 1 $f_low $f_low
let cap_ff = imag(1/v(xcore.sense)) / (2*pi*$f_low) * 1e15
set sense_low = $&cap_ff
destroy all
ac lin 1 $f_high $f_high
let cap_ff = imag(1/v(xcore.sense)) / (2*pi*$f_high) * 1e15
set sense_high = $&cap_ff
alter @isense[acmag] = 0

* A failed analysis leaves its variable unset, and then no figure is printed.
let complete = 0
if $?com_low
  if $?com_high
    if $?sense_low
      if $?sense_high
        let complete = 1
      end
    end
  end
end
if complete eq 0
  echo "core_caps_measure: an AC analysis is missing"
else
  let com_ff = $com_low
  let sense_ff = $sense_low
  let com_decade_pct = ($com_high / $com_low - 1) * 100
  let sense_decade_pct = ($sense_high / $sense_low - 1) * 100
  if (com_ff le 0) or (sense_ff le 0)
    echo "core_caps_measure: a capacitance is not positive (com $com_low fF, sense $sense_low fF)"
  else
    * A capacitance that moves by more than 1% over the decade sits behind a resistance (a switch
    * left open, say), so nothing is printed.
    if (abs(com_decade_pct) gt 1) or (abs(sense_decade_pct) gt 1)
      echo "core_caps_measure: the admittance is not capacitive over the decade (com $&com_decade_pct %, sense $&sense_decade_pct %)"
    else
      let mismatch_pct = (com_ff - sense_ff) / min(com_ff, sense_ff) * 100
      print com_ff sense_ff mismatch_pct com_decade_pct sense_decade_pct
    end
  end
end
.endc
