# Sequencer bench ran the model on constants in its source

The review of the signed-off core (case 2) found that the sequencer bench compiled the core model
without a parameter file, so the model kept values written into it, already stale against the tt
block run of the same CI (decision 14.09 against 15.71 ns, settle 55.67 against 56.07 ns). A
change that pushed the decision or the settle past its cycle would still have passed. The loader
also counted lines, so a file with one name twice and another missing loaded silently.

## Cause

The model was written with typical values as defaults, and only the model bench passed it a file.

## Fix

The model has no built-in values and stops at its first decision if no file was loaded. Each file
must set every name exactly once, and a name that is unknown, repeated or missing stops it too.
The sequencer bench runs the model bench's block decks at tt on the extracted blocks (signoff
passes the header and netlist once the bench names its cells) and gives the model its own file.
