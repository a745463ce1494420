* Mirror compliance: the deck holds the fuse node with Vfuse and the reference output with Vref,
* both at 0.3 V, and names the iref pin iref.
.control
op
let iref_operating = v(iref)
set iref_value = $&iref_operating

* index 30 of each sweep is the 0.3 V point
* A sweep that does not run leaves its error negative, and then no figure is printed.
let fuse_error = -1
dc vfuse 0 0.6 0.01
if length(i(vfuse)) eq 61
  let fuse_error = vecmax(abs(i(vfuse)/i(vfuse)[30]-1))*100
end
set fuse_value = $&fuse_error

let ref_error = -1
dc vref 0 0.6 0.01
if length(i(vref)) eq 61
  let ref_error = vecmax(abs(i(vref)/i(vref)[30]-1))*100
end
set ref_value = $&ref_error

let errors = vector(2)
let errors[0] = $fuse_value
let errors[1] = $ref_value
if vecmin(errors) lt 0
  echo "mirror_measure: a sweep did not run"
else
  let current_error_pct = vecmax(errors)
  let iref_v = $iref_value
  print current_error_pct iref_v
end
.endc
