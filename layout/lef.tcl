# abstract of one drawn cell from its GDS, the cell named by CELL

set cell $env(CELL)
gds read build/gds/$cell.gds
load $cell

# pin directions and uses
# GDS carries neither, so they are set here by pin name before the abstract is written.
box 0um 0um 0um 0um
set index [port first]
while {$index >= 0} {
  switch -glob [port $index name] {
    vdda {port $index use power; port $index class inout}
    vss {port $index use ground; port $index class inout}
    iref - cal - fuse* {port $index use analog; port $index class inout}
    cmp {port $index use signal; port $index class output}
    default {port $index use signal; port $index class input}
  }
  set index [port $index next]
}

lef write build/lef/$cell.lef -hide
quit -noprompt
