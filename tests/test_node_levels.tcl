# Highest and lowest level among a net's pieces, from "print all"

source [file join $root benches lib node_levels.tcl]

check "vss pieces from a print all" {
  set lines [case_lines print_all_vss.txt]
  set found [node_levels::extremes $lines xleg.vss__]
  expect_near [dict get $found max] 1.5421228546e-03 1e-12
  expect_equal [dict get $found max_node] xleg.vss__label1xt82
  expect_near [dict get $found min] 2.0e-05 1e-12
  expect_equal [dict get $found min_node] xleg.vss__label1xn3
}

check "extremes in either order" {
  set forward [node_levels::extremes {{n__a = 0.002} {n__b = -0.001}} n__]
  set backward [node_levels::extremes {{n__b = -0.001} {n__a = 0.002}} n__]
  foreach found [list $forward $backward] {
    expect_equal [dict get $found max] 0.002
    expect_equal [dict get $found min] -0.001
    expect_equal [dict get $found max_node] n__a
  }
}

check "other nets are not pieces" {
  set found [node_levels::extremes [case_lines print_all_vss.txt] xleg.vss__]
  if {[dict get $found max] > 0.01} {
    error "took another net's level: [dict get $found max]"
  }
}

check "no piece fails" {
  expect_error {node_levels::extremes [case_lines print_all_vss.txt] xleg.vdda__} "*no node named*"
  expect_error {node_levels::extremes {} xleg.vss__} "*no node named*"
}

check "a garbled level fails" {
  expect_error {node_levels::extremes {{xleg.vss__a = 1.0e-3} {xleg.vss__b = nan}} xleg.vss__} "*no number*"
}
