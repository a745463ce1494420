# Command bench settings from the environment

source [file join $root benches lib environment.tcl]

check "environment gives a set value" {
  set ::env(NOOFUSE_TEST_SETTING) 1.62
  expect_equal [environment NOOFUSE_TEST_SETTING] 1.62
  unset ::env(NOOFUSE_TEST_SETTING)
}

check "environment refuses a missing or empty value" {
  catch {unset ::env(NOOFUSE_TEST_SETTING)}
  expect_error {environment NOOFUSE_TEST_SETTING} "NOOFUSE_TEST_SETTING is not set"
  set ::env(NOOFUSE_TEST_SETTING) ""
  expect_error {environment NOOFUSE_TEST_SETTING} "NOOFUSE_TEST_SETTING is not set"
  unset ::env(NOOFUSE_TEST_SETTING)
}
