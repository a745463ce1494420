# fuse_mux layout: dummy channels missing from the schematic

The mux row ends in a dummy channel on each side, drawn like the reference leg's dummies: `sel` and the pin side on vss, the com side on the `com` spine.

## What failed

The first extraction of the drawn mux (`signoff extract signoff/fuse_mux.toml`) did not match the schematic. The layout had three nfet_01v8 and four pfet_01v8 more than `cells/fuse_mux.spice` (parallel fingers counted as one), with the extra devices on `vdda`, `vss` and `com`.

## Cause

The schematic had only the seventeen channels, the clamp and the discharge switch. The two dummies are real devices with a drain junction on `com`, so they are not shorted dummies that LVS drops.

## Fix

`Xdummy0` and `Xdummy1` were added to the schematic with `sel` and the pin on vss. The next extraction matched, and `signoff run signoff/fuse_mux.toml` passed DRC, LVS and the on-resistance row. Note that `com` now carries nineteen gate drains while `sense` in the reference leg carries seventeen.
