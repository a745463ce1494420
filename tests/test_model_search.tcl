# Trim and threshold searches on the core model in Icarus, with parameter files of known answer

source [file join $root benches lib trim_search.tcl]
source [file join $root benches lib model_session.tcl]

set model_folder [file join $root build tests model]
file mkdir $model_folder
set model_compiled [model_session::compile $root $model_folder]

# Runs the script with a console that has loaded the case's parameters, and closes it
proc with_model {case script} {
  global root model_compiled model_folder
  set console [model_session::open_console $model_compiled [file join $model_folder $case.log]]
  set status [catch {
    model_session::load $console [file join $root tests cases model_parameters_$case.txt]
    uplevel 1 [list set console $console]
    uplevel 1 $script
  } message options]
  model_session::close_console $console
  return -options $options $message
}

proc model_normal_threshold {console code} {
  return [trim_search::threshold [list model_session::read $console 0 normal $code] 1500 4800 0.05]
}

check "model threshold of an ideal core is 22 units at code 7" {
  with_model ideal {
    expect_near [model_normal_threshold $console 7] 3000 2
  }
}

check "model threshold moves one unit a code" {
  with_model ideal {
    expect_near [model_normal_threshold $console 8] [expr {23 * 136.363636}] 2
  }
}

check "model offset raises the threshold by offset over current" {
  with_model offset {
    expect_near [model_normal_threshold $console 7] 3030 2
  }
}

check "model threshold halves with twice the fuse current" {
  with_model double_fuse {
    expect_near [trim_search::threshold [list model_session::read $console 0 normal 7] 700 2400 0.05] 1450 1
  }
}

check "model output conductance favours the lower node" {
  with_model conductance {
    expect_near [model_normal_threshold $console 7] 2990.7 2
  }
}

check "model mux resistance rises with the pin voltage" {
  with_model mux_slope {
    expect_near [model_normal_threshold $console 7] 2970.3 2
  }
}

check "model margin taps at code 7 are 11 and 44 units" {
  with_model ideal {
    expect_near [trim_search::threshold [list model_session::read $console 3 low 7] 700 2400 0.05] 1500 1
    expect_near [trim_search::threshold [list model_session::read $console 5 high 7] 3000 9600 0.05] 6000 4
  }
}

check "model calibration picks the lowest code above 2932 Ohm" {
  with_model ideal {
    expect_equal [trim_search::calibrate [list apply {{console code} {
      model_session::read $console 16 normal $code 2932.0
    }} $console]] 7
  }
  with_model high_sheet {
    expect_equal [trim_search::calibrate [list apply {{console code} {
      model_session::read $console 16 normal $code 2932.0
    }} $console]] 6
  }
}

check "model refuses a parameter file that is missing, short or garbled" {
  expect_error {with_model absent {}} "core model stopped*can't open*"
  expect_error {with_model missing {}} "core model stopped*sets 14 of the 15*"
  expect_error {with_model garbled {}} "core model stopped*can't read*unit_ohm*"
}

check "model refuses a parameter set twice or an unknown one" {
  expect_error {with_model twice {}} "core model stopped*settle_ns is set twice*"
  expect_error {with_model unknown {}} "core model stopped*unknown parameter wake_time_ns*"
}

check "model stops at its first decision when no parameter file was loaded" {
  set console [model_session::open_console $model_compiled [file join $model_folder unloaded.log]]
  set status [catch {
    expect_error {model_session::read $console 0 normal 7 3000} "core model stopped*no parameter file*"
  } message options]
  model_session::close_console $console
  return -options $options $message
}

check "model read refuses an unknown margin" {
  with_model ideal {
    expect_error {model_session::read $console 0 middle 7 3000} "no margin named middle"
  }
}
