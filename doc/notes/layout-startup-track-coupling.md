# Layout: long parallel tracks in the start-up

The start-up is four rows about 307 um long, each with a Metal3 channel under it, joined by Metal4 connectors. In the first extraction, RUN had 38 fF to VREF, 35 fF to LOWV and 20 fF to REF. That is as much as xcrun (about 37 fF), which holds RUN low while VDD ramps. ENABLE had 63 fF to KICKN.

## Cause

Every connector took the first free x from the cell's left edge. RUN, REF, ENABLE, KICKN and LOWV therefore ran side by side from the left edge to the nMOS segment, more than 140 um away. The two reference stacks also ran the same way, so REFA crossed the whole row to reach xrefb1.

## Fix

- A connector goes to the free x that adds the least track to the two channels it joins.
- A group of pins joined on Metal1 drops from the pin nearest the net's other pins.
- Each block of several devices (the stacks, the sense row) runs in whichever direction gives the shorter nets.

RUN now has at most 5 fF to any signal (LOWV), and ENABLE has 1 fF to KICKN. The largest couplings between signals are on the port tracks that run to the left edge: KICK to OUTB and OUTB to VREF at 18 fF each, and VREF to ENABLE at 16 fF. The other large couplings are to VDD and VSS.
