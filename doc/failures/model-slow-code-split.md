# Model and transistors trimmed to different codes at slow

The first model bench run at slow (ss, 1.62 V, -40 C) missed model_threshold with +5.31%. The transistors trimmed to code 4 and the model to code 5, and one code is 5.3% of the threshold at code 4. At the same code the two agreed within 0.05%: at 1.8 V and 27 C the code-4 threshold was 2933.1 Ohm on transistors and 2931.7 Ohm in the model, on either side of the 2932 Ohm calibration resistor.

## Cause

At ss with high resistance the calibration resistor sits 1.1 Ohm (0.04%) from the code-4 threshold, so the two trims part on the model's smallest error. The largest such term was the comparator offset, bisected to 0.03% of the tap voltage (0.9 Ohm at 50 uA).

## Fix

The bench bisects the offset to 0.01% and both thresholds to 0.02%, ten times finer than the trim bench. The model then trims to code 4 at slow as well, and the error is -0.024%. The row stays this sensitive at slow: any change that moves either threshold by a few hundredths of a percent at 1.8 V and 27 C can split the codes again. The bench therefore also prints `same_code_error_pct`, the model at the transistors' code, which tells a code split from a model error.
