# Directed sequencer bench in Icarus: cases from the design review of the read sequence

check "sequencer directed bench" {
  set folder [file join $root build tb]
  file mkdir $folder
  set binary [file join $folder noofuse_seq_tb]
  exec iverilog -g2012 -o $binary [file join $root rtl noofuse_pkg.sv] [file join $root rtl noofuse_seq.sv] [file join $root tb noofuse_seq_tb.sv]
  set output [exec vvp -n $binary]
  if {![regexp -line {^failures = (\d+)$} $output -> count]} {
    error "no failure count in the bench output"
  }
  if {$count != 0} {
    error "$count failures:\n[join [lsearch -all -inline [split $output \n] FAIL*] \n]"
  }
}
