# fuse_mux layout: dummy channels missing from the schematic

The mux row ends in a dummy channel on each side, drawn like the channels, with `sel`, the pin side and the com side on vss.

## What failed

The first extraction of the drawn mux (`signoff extract signoff/fuse_mux.toml`) did not match the schematic. The layout had three nfet_01v8 and four pfet_01v8 more than `cells/fuse_mux.spice` (parallel fingers counted as one), with the extra devices on `vdda`, `vss` and `com`.

## Cause

The schematic had only the seventeen channels, the clamp and the discharge switch. The two dummies are real devices with a drain junction on `com`, so they are not shorted dummies that LVS drops.

## Fix

`Xdummy0` and `Xdummy1` were added to the schematic with `sel` and the pin on vss, and the next extraction matched. With their com side on the spine, though, `com` carried nineteen gate drains against the seventeen on `sense`, 27 fF more at typical with every channel off (extracted, `com` at 0.3 V), about 7% against the 5% budget on the difference. The dummies' com side was therefore moved from the spine to the metal3 vss bus, in the layout and the schematic, so both inputs carry seventeen gates. `signoff run signoff/fuse_mux.toml` then passed DRC, LVS and the on-resistance row.
