* Levels at each strobe of a short read, for benches/lib/history.tcl. The deck saves strobe, vccd,
* xcore.com, xcore.sense and cmp, and sets the vectors bits (how many strobes to read) and setp_b
* and setn_b (the comparator's set outputs).
.control
let half = vecmax(v(vccd))/2
let bit = 0
while bit lt bits
  let rise = bit + 1
  let t_strobe = -1
  meas tran t_strobe when v(strobe)=$&half rise=$&rise
  if t_strobe gt 0
    * inputs just ahead of the strobe, outputs just ahead of the capture edge
    let t_inputs = t_strobe - 1n
    let t_capture = t_strobe + 95n
    let com_level = -1
    let sense_level = -1
    let setp_level = -1
    let setn_level = -1
    let cmp_level = -1
    meas tran com_level find v(xcore.com) at=$&t_inputs
    meas tran sense_level find v(xcore.sense) at=$&t_inputs
    meas tran setp_level find setp_b at=$&t_capture
    meas tran setn_level find setn_b at=$&t_capture
    meas tran cmp_level find v(cmp) at=$&t_capture
    echo "strobe$&bit = $&t_strobe"
    echo "com$&bit = $&com_level"
    echo "sense$&bit = $&sense_level"
    echo "setp_b$&bit = $&setp_level"
    echo "setn_b$&bit = $&setn_level"
    echo "cmp$&bit = $&cmp_level"
  end
  let bit = bit + 1
end
let supply = 2*half
echo "supply = $&supply"
.endc
