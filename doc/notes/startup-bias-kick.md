# Start-up: follower bias kick stalls

The first bias kick was an nMOS follower into KICK with its gate clamped by a diode-connected nMOS. The intent was to stop the kick by itself once the bias held KICK at its weak-inversion level, so that the threshold mirror on KICK would not be inflated. In simulation KICK crept from 0.1 V to 0.5 V over about 100 us, and the bias started far too late for the 40 us row in fast mode.

## Cause

In weak inversion, a follower's current falls by e for every VT that its source rises. The follower therefore fell below a nanoampere with KICK near 0.15 V, long before the bias loop regenerates quickly. A higher clamp would keep injecting once the bias runs, by an amount set by the clamp's strong-inversion overdrive, which does not track the bias.

## Fix

XKICKB is now a current-limited pMOS (0.5u by 100u), which gives 0.2 to 0.7 uA into KICK while the kick is on. It raises KICK in a few microseconds. The threshold device xthr mirrors the inflated diode current during the kick and falls back to 12.5 nA once the kick stops, and we use that as the hysteresis of RUN. The SENSE current is mirrored four times into RUN, which costs nothing once running, because the branch then carries only the threshold current.
