# Layout: the nMOS row broken by the caps' drops

The bias has one channel of Metal3 tracks. The pMOS mirror row and the hold caps over it drop into it from above, the nMOS row from below, and every drop keeps 0.42 um from the others. When the caps were drawn before the nMOS row, the matched nMOS row (dummy, xn2, xo, xt, xn1, xn5, xt, xo, xn2, dummy) showed a gap of several um between xt and xn1, right at its centre.

## Cause

Each device is moved right until none of its drops comes near a drop already in the channel. The gate drop of a cap fell where a unit of the nMOS row would have put one, so that unit and all after it moved.

## Fix

The nMOS row is drawn right after the mirror row, with the same unit pitch, so its drops fall between the mirror's. The caps follow, and with one drop each they find room without moving far. Both matched rows now keep an even pitch.
