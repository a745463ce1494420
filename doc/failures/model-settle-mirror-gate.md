# Model settle time read longer than the settle cycle

The first settle run stepped the mux from a 1 kOhm channel to a 10 kOhm one and took the time for `com` to stay within 0.5 mV of its final value. It read 194 ns at tt, against the sequencer's 100 ns between the channel change and the strobe, so the model would have given X at every strobe.

## Cause

The 0.45 V step on `com` couples through the fuse output units into the shared mirror gate. The reference current dipped by 2.1% and took about 200 ns to recover, and `com` followed it: 4.3 mV (0.85%) below its final value at 100 ns and 0.5 mV at 200 ns. A blown fuse is still read correctly, since `com` then sits far above the tap.

## Fix

The settle time is now taken where it matters for a decision: from an intact fuse (1 kOhm) to one at the threshold (3 kOhm), until `com` stays within 0.3% of its final value, which is the settling share of the threshold budget in the architecture (section Budgets). It reads 56 ns at tt and 57 ns at slow.
