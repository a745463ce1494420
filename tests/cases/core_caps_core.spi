* Stand-in core: com and sense each a resistor and a capacitor to ground, and a second capacitor
* behind a series resistor as a selected switch and its pin
.subckt core_stand_in vdda
Rcom com 0 3k
Ccom com 0 {c_com}
Rcom_switch com com_pin {r_switch}
Ccom_pin com_pin 0 {c_com_pin}
Rsense sense 0 2.9k
Csense sense 0 {c_sense}
Rsense_switch sense sense_pin {r_switch}
Csense_pin sense_pin 0 {c_sense_pin}
.ends core_stand_in
Vdda vdda 0 1.8
Xcore vdda core_stand_in
