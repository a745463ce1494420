* Figures of a whole-circuit read, measured after the deck's transient. The deck sets the vector
* expected (word15 first), and saves pd_pin, done_out, strobe, xcore.top, vccd, vdda#branch,
* word15_out .. word0_out and the fuse resistors' currents @rfuse0[i] .. @rfuse15[i].
.control
let half = vecmax(v(vccd))/2

* A failed meas keeps the old value, so each time starts negative and a read without done is
* reported as sixteen bit errors with no other figure.
let t_release = -1
let t_done = -1
let t_strobe_first = -1
let t_strobe_last = -1
meas tran t_release when v(pd_pin)=$&half fall=1
meas tran t_done when v(done_out)=$&half rise=1
meas tran t_strobe_first when v(strobe)=$&half rise=1
meas tran t_strobe_last when v(strobe)=$&half rise=16

if (t_release lt 0) or (t_done le t_release) or (t_strobe_first lt 0) or (t_strobe_last lt 0)
  echo "read_measure: no complete read (release $&t_release, done $&t_done)"
  let bit_errors = 16
  print bit_errors
else
  * read current from release to done, and the leftover 0.5 to 1 us after done
  meas tran idda_read avg vdda#branch from=$&t_release to=$&t_done
  let t_after = t_done + 0.5u
  let t_settled = t_done + 1u
  meas tran idda_after avg vdda#branch from=$&t_after to=$&t_settled

  * reference leg voltage tracks the mirror current at each strobe
  let t_first = t_strobe_first + 20n
  let t_last = t_strobe_last + 20n
  meas tran top_first find v(xcore.top) at=$&t_first
  meas tran top_last find v(xcore.top) at=$&t_last

  * word against the expected pattern
  let t_check = t_done + 0.5u
  let errors = 0
  let word_read = 0
  let index = 0
  foreach node word15_out word14_out word13_out word12_out word11_out word10_out word9_out word8_out word7_out word6_out word5_out word4_out word3_out word2_out word1_out word0_out
    let level = -1
    meas tran level find v($node) at=$&t_check
    let got = level gt half
    let word_read = 2*word_read + got
    if (level lt 0) or (got ne expected[index])
      let errors = errors + 1
    end
    let index = index + 1
  end

  let bit_errors = errors
  let wake_to_done_us = (t_done - t_release)*1e6
  let idda_avg_ua = -idda_read*1e6
  let idda_after_done_ua = -idda_after*1e6
  let wake_current_error_pct = (top_first/top_last - 1)*100
  print word_read bit_errors wake_to_done_us idda_avg_ua idda_after_done_ua wake_current_error_pct

  * Fuse currents. Each bit's window runs from the previous strobe (from release for bit 0) to its
  * own strobe, and its read current is the fuse current as that strobe rises. The charge above it
  * is what the fuse takes from com after the select moves, since the fuse is idle before that.
  let fuse_peak = -1
  let change_charge = -1
  let wake_charge = -1
  let fuse_found = 0
  let bit = 0
  let t_window = t_release
  foreach resistor rfuse0 rfuse1 rfuse2 rfuse3 rfuse4 rfuse5 rfuse6 rfuse7 rfuse8 rfuse9 rfuse10 rfuse11 rfuse12 rfuse13 rfuse14 rfuse15
    let rise = bit + 1
    let t_bit = -1
    let current_read = -1
    let peak = -1
    let charge = -1
    meas tran t_bit when v(strobe)=$&half rise=$&rise
    meas tran current_read find @{$resistor}[i] at=$&t_bit
    meas tran peak max @{$resistor}[i] from=$&t_release to=$&t_done
    let excess = @{$resistor}[i] - current_read
    let above = excess*(excess gt 0)
    meas tran charge integ above from=$&t_window to=$&t_bit
    if (t_bit gt t_window) and (current_read gt 0) and (peak gt 0) and (charge ge 0)
      let fuse_found = fuse_found + 1
      if peak gt fuse_peak
        let fuse_peak = peak
      end
      if bit eq 0
        let wake_charge = charge
      end
      if (bit gt 0) and (charge gt change_charge)
        let change_charge = charge
      end
    end
    let t_window = t_bit
    let bit = bit + 1
  end

  if fuse_found lt 16
    echo "read_measure: fuse currents found for only $&fuse_found of 16 bits"
  else
    let fuse_peak_ua = fuse_peak*1e6
    let bit_change_charge_pc = change_charge*1e12
    let wake_charge_pc = wake_charge*1e12
    print fuse_peak_ua bit_change_charge_pc wake_charge_pc
  end
end
.endc
