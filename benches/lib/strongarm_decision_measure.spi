* Decision time of the deck's strobes, from its saved strobe, cmp, xdut.setp_b and xdut.setn_b.
* Strobes 1 and 2 give decision_ns and strobes 3 and 4, where the deck has them, decision_high_ns.
.control
let half = vecmax(v(strobe))/2
let worst = 0
let decided = 0
let worst_high = 0
let decided_high = 0

foreach strobe_index 1 2 3 4
  * inp is higher in odd strobes, so setn_b falls and cmp ends at 1, and the reverse in even ones
  let odd = $strobe_index % 2
  if odd eq 1
    set winner = xdut.setn_b
    set loser = xdut.setp_b
    let cmp_wanted = 1
  else
    set winner = xdut.setp_b
    set loser = xdut.setn_b
    let cmp_wanted = 0
  end

  * A failed meas keeps its old value, so every time starts negative.
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(strobe)=$&half rise=$strobe_index
  meas tran t_fall when v(strobe)=$&half fall=$strobe_index

  if (t_rise gt 0) and (t_fall gt t_rise)
    meas tran winner_start find v($winner) at=$&t_rise
    meas tran winner_low min v($winner) from=$&t_rise to=$&t_fall
    meas tran loser_low min v($loser) from=$&t_rise to=$&t_fall
    meas tran cmp_end find v(cmp) at=$&t_fall
    let cmp_read = cmp_end gt half
    if (winner_start gt half) and (winner_low lt half) and (loser_low gt half) and (cmp_read eq cmp_wanted)
      meas tran t_set when v($winner)=$&half fall=1 td=$&t_rise
      let delay = t_set - t_rise
      if $strobe_index le 2
        if delay gt worst
          let worst = delay
        end
        let decided = decided + 1
      else
        if delay gt worst_high
          let worst_high = delay
        end
        let decided_high = decided_high + 1
      end
    else
      echo "strongarm_decision_measure: strobe $strobe_index did not decide correctly"
    end
  else
    echo "strongarm_decision_measure: strobe $strobe_index not found"
  end
end

if decided eq 2
  let decision_ns = worst*1e9
  print decision_ns
end
if decided_high eq 2
  let decision_high_ns = worst_high*1e9
  print decision_high_ns
end
.endc
