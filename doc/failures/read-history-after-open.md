# Read history after an open fuse

Each bit leaves `com` at its fuse's voltage, and the specification bounds a blown fuse only from below, so after an open fuse `com` sits near vdda when the next channel opens.

## What failed

The read-after-open bench (`signoff sim signoff/noofuse.toml history`, schematic mux) reads fuses at 0.9 and 1.1 times the nominal part's trimmed threshold, once right after a 1 MOhm fuse and once right after a 1 kOhm one. Every decision was right, but at tt the open fuse moved the threshold by +0.52% (com over sense at the strobe, 0.9 times the threshold), against the 0.3% that the threshold budget gives to settling. In the read bench at tt the fuse after the open one took 602 uA at its peak and 4.5 pC above its read current.

A first version of the bench read its first open fuse at bit 0, so the wake's own settling added to the shift (+0.69% at tt, and +0.32% at fs_hot with the fix below). Bit 0 is now an intact fuse that is not used.

## Cause

With an open fuse selected, `com` rises to about 1.75 V and the fuse-side mirror units leave saturation. They drag the shared gate, which drops the reference leg to about 60% of its current for the rest of that bit. At the next strobe both legs were still about 13% high, and not by the same fraction, because the fuse side started from a full `com`.

## Fix

The sequencer now drops the select at the falling clock edge in the middle of each strobe cycle and asserts `discharge` until the edge that captures `cmp`. A 1/0.15 um NMOS in the mux empties `com` to vss in that half cycle, so every bit starts from the same state and the mirror recovers for 150 ns instead of 100 ns before the next strobe. The read's cycle count is unchanged. The same bench then gave a shift of +0.135% at tt, +0.111% at slow, +0.138% at fast and +0.179% at fs_hot with no bit error, and the read bench gave 68 to 84 uA peak fuse current and 0.27 to 0.42 pC above the read current at the worst bit change over tt, slow, fast and fs_hot. The row `read_history_shift` now holds the shift to the 0.3% settling term.
