#!/usr/bin/env tclsh
# Runs every tests/test_*.tcl and ends with the count of passed and failed cases

set root [file dirname [file dirname [file normalize [info script]]]]
set passed 0
set failed 0
set misses {}

# known misses: cases that fail today and stay listed until the product is mended
set known_misses {}

proc check {name script} {
  global passed failed misses known_misses
  if {[catch {uplevel 1 $script} message]} {
    if {$name in $known_misses} {
      puts "MISS $name: $message"
      lappend misses $name
    } else {
      puts "FAIL $name: $message"
      incr failed
    }
  } else {
    puts "ok   $name"
    incr passed
  }
}

proc expect_equal {got want} {
  if {$got != $want} {
    error "got $got, want $want"
  }
}

proc expect_near {got want tolerance} {
  if {abs($got - $want) > $tolerance} {
    error "got $got, want $want within $tolerance"
  }
}

proc expect_error {script pattern} {
  if {![catch {uplevel 1 $script} message]} {
    error "no error, want one matching '$pattern'"
  }
  if {![string match $pattern $message]} {
    error "error '$message' does not match '$pattern'"
  }
}

# the lines of a file in tests/cases
proc case_lines {name} {
  global root
  set channel [open [file join $root tests cases $name]]
  set lines [split [string trimright [read $channel] \n] \n]
  close $channel
  return $lines
}

# ngspice output of a stand-in deck that ends with one of the benches' measurement files
proc measure_case {name measure lines} {
  global root
  set folder [file join $root build tests]
  file mkdir $folder
  set deck [file join $folder $name.sp]
  set channel [open $deck w]
  puts $channel $name
  puts $channel ".control\nset num_threads=1\n.endc"
  puts $channel [join $lines \n]
  puts $channel ".include [file join $root benches lib $measure]"
  puts $channel ".end"
  close $channel
  catch {exec ngspice -b $deck 2>@1} output
  return [split $output \n]
}

foreach file [lsort [glob -directory [file join $root tests] test_*.tcl]] {
  source $file
}

if {[llength $misses]} {
  puts "listed misses: [join $misses {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
