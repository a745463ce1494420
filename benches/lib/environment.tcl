# Settings that signoff passes to a command bench

# The value of an environment variable that must be set and not empty
proc environment {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
  return $::env($name)
}
