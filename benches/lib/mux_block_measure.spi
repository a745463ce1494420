* Worst on-resistance of one mux channel over its pin swept from 0 to 0.6 V. The deck feeds com
* with a current, holds the selected channel's pin, named fuse0, with the source vpin, and leaves
* the sweep to this file.
.control
destroy all
dc vpin 0 0.6 0.01

* A sweep that did not run, or that did not move fuse0 over the whole range, prints no figure.
let complete = 0
if length(v(fuse0)) eq 61
  let low_end = abs(vecmin(v(fuse0)))
  let high_end = abs(vecmax(v(fuse0)) - 0.6)
  if low_end lt 1e-6
    if high_end lt 1e-6
      let complete = 1
    end
  end
end

if complete eq 0
  echo "mux_block_measure: the pin sweep is missing or incomplete"
else
  * The channel current is taken from the pin's own source, so current that leaves com by
  * another path does not count as channel current.
  let channel_current = i(vpin)
  if vecmin(channel_current) le 0
    echo "mux_block_measure: no current flows from com into the pin"
  else
    let on_resistance = (v(com) - v(fuse0)) / channel_current
    let on_resistance_ohm = vecmax(on_resistance)
    print on_resistance_ohm
  end
end
.endc
