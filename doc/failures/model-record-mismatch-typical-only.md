# Model record's mismatch runs ran at typical alone

The first full record stopped after its block runs with "mismatch sample 1 at fast is missing". The nominal runs had run at all four corners of the main configuration (tt, slow, fast and fs_hot), but the 40 mismatch samples had run at tt only.

## Cause

A row with samples runs at the typical corner unless it names its corners, and the record's mismatch row names none.

## Fix

The record takes the corners from the nominal runs, which run at every corner of the main configuration, and passes them to the mismatch call with `--corner`. The check that every corner has every sample stays, so a corner that loses its samples still stops the record.
