# Core model timing and undefined decisions, from a self-checking bench in Icarus

check "core model decides after its decision time and gives X where the core has no answer" {
  set folder [file join $root build tests model]
  file mkdir $folder
  set compiled [file join $folder model_timing_bench]
  exec iverilog -g2012 -o $compiled [file join $root model noofuse_core_model.sv] \
    [file join $root tests cases model_timing_bench.sv] 2>@1
  set parameters [file join $root tests cases model_parameters_typical.txt]
  set output [exec vvp -n $compiled +core_model_parameters=$parameters 2>@1]
  if {![regexp -line {^failures = (\d+)$} $output -> failures]} {
    error "no failure count: $output"
  }
  if {$failures != 0 || [regexp -line {^FAIL } $output]} {
    error $output
  }
}
