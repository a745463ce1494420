# Read history after an open fuse

Each bit leaves `com` at its fuse's voltage, and the specification bounds a blown fuse only from below, so after an open fuse `com` sits near vdda when the next channel opens.

## What failed

The read-after-open bench (`signoff sim signoff/noofuse.toml history --corner tt`, schematic mux) reads fuses at 0.9 and 1.1 times the nominal part's trimmed threshold, once right after a 1 MOhm fuse and once right after a 1 kOhm one. Every decision was right, but the open fuse moved the threshold by +0.69% (com over sense at the strobe, 0.9 times the threshold), against the 0.3% that the threshold budget gives to settling. In the read bench at tt the fuse after the open one took 602 uA at its peak and 4.5 pC above its read current.

## Cause

With an open fuse selected, `com` rises to about 1.75 V and the fuse-side mirror units leave saturation. They drag the shared gate, which drops the reference leg to about 60% of its current for the rest of that bit. At the next strobe both legs were still about 17% high, and not by the same fraction, because the fuse side started from a full `com`.

## Fix

The sequencer now drops the select at the falling clock edge in the middle of each strobe cycle and asserts `discharge` until the edge that captures `cmp`. A 1/0.15 um NMOS in the mux empties `com` to vss in that half cycle, so every bit starts from the same state and the mirror recovers for 150 ns instead of 100 ns before the next strobe. The read's cycle count is unchanged. The same bench then gave +0.21% at tt, +0.16% at slow and +0.23% at fast with no bit error, and the read bench at tt gave 76 uA peak and 0.31 pC above the read current at the worst bit change.
