# com and sense floated in power-down

In power-down the mirror gate sits at vdda and every select is low, so nothing held `com` (the mux common node and the comparator's `inp`) or `sense` (the reference tap and `inn`).

## What failed

In the read bench at tt, `com` rose to 2.045 V within 100 ns of `apd` rising and was still at 1.92 V at wake. When bit 0's channel opened, it fell to 0.49 V within 1 ns and drove about 800 uA into bit 0's 1 kOhm fuse. With the pattern that now holds an open fuse, the same bench (`signoff sim signoff/noofuse.toml read --corner tt`, schematic mux) gave a peak of 801 uA and a charge of 1.16 pC above the read current into bit 0.

## Cause

Nothing drives either node once `apd` rises, so they are left where coupling from the mirror gate's swing to vdda and leakage put them, which was above vdda at tt.

## Fix

Each node now has a minimum NMOS (0.42/0.15 um) to vss, gated by `apd`: one in `fuse_mux` on `com` and one in `ref_leg` on `sense`, so that the comparator inputs keep equal loads. Off at ff, 1.98 V and 85 C each leaks 28 pA at 1.98 V and 6 pA at 0.6 V, under a millionth of the 50 uA leg. At wake bit 0 then took no charge above its read current (under 1e-9 pC), and the peak fuse current of the read moved to the bit change after the open fuse (602 uA into bit 2's 1.5 kOhm fuse). The clamp on `sense` is drawn in the reference leg's free slot right of `margin0`. The mux is not drawn yet, so its clamp is schematic only.
