# abstract of one drawn cell from its GDS, the cell named by CELL

set cell $env(CELL)
gds read build/gds/$cell.gds
load $cell
lef write build/lef/$cell.lef -hide
quit -noprompt
