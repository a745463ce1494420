# Model record ran its nominal block runs at every mismatch sample

A trial of the record's block runs at slow with two mismatch samples called `signoff sim` once for both of its benches with `--samples 2`. The nominal bench, whose row has no samples, was then also run at each mismatch sample, which would double the block runs of a full record.

## Cause

`--samples` applies to every bench of the call, not only to the benches whose rows ask for samples.

## Fix

The record makes two calls, the nominal runs with `--samples 0` and the mismatch runs with `--samples 40`, each into its own folder under `build/model_record/runs/`.
