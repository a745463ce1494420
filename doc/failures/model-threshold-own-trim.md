# Model threshold row could not see a wrong model

The review of the signed-off core (case 1) worked the model's equations through at tt: with the
mirror ratio 8% low the model_threshold row read -1.05%, while the model's threshold at the
transistors' code was 8.8% high. At slow the row sat 0.06% from a code boundary, so a near-perfect
model could have failed it by 5.2%.

## Cause

The bench trimmed the model with its own search and compared its threshold at its own code with
the transistors' threshold at theirs. Both trims land within one step above the 2932 Ohm
calibration resistor whatever the model's static error, so the row read only the step size.

## Fix

The model is now searched at the transistors' stored code and at the low and high codes mapped
from it, and at code 7 untrimmed, each against the transistors at the same code. The model's own
code is kept as its own row, trim_code_difference, within one code. tests/test_model_comparison.tcl
feeds the comparison a model whose fuse output is 8% low: the row's figure reads +9.0% and fails,
while the old comparison at the model's own code still reads inside 5%.
