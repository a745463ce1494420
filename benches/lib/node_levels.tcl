# Node voltages from ngspice's "print all" after an operating point

namespace eval node_levels {}

# Highest and lowest voltage among the nodes whose name starts with prefix, as a dict with max,
# max_node, min and min_node. No such node, or a value that is no number, is an error.
proc node_levels::extremes {lines prefix} {
  set found 0
  foreach line $lines {
    if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} continue
    if {[string first $prefix $name] != 0} continue
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
      error "node '$name' has no number: '$value'"
    }
    if {!$found || $value > $high} {
      set high $value
      set high_node $name
    }
    if {!$found || $value < $low} {
      set low $value
      set low_node $name
    }
    incr found
  }
  if {!$found} {
    error "no node named $prefix* in the output"
  }
  return [dict create max $high max_node $high_node min $low min_node $low_node]
}
