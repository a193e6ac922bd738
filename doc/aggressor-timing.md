# Write bitlines against the read

A write launched on an edge moves its write bitlines in the same high phase in which the reads of that edge discharge their read bitlines. In the drawn tile each write bitline couples into read bitlines, so a write bitline that rises while a read bitline falls opposes the read. This page records the search for ready-edge data and presets of the read bench under which every such opposing write bitline moves in time to act on the read, that is, its 10% point leads the read bitline's mid-supply crossing. No arrangement does, and the read bench's row `read_aggressor_in_time` (late_flips at 0) stays open in signoff/pending with these records.

## Coupling in the drawn tile

The capacitance of each write bitline to each read bitline, from Magic's extraction of the tile, for one tile (the far column has eight):

| write bitline | read bitline | fF a tile |
|---|---|---|
| WBLB of an even bit | RBLA of the odd bit beside it | 0.951 |
| WBL of a bit | its own RBLB | 0.801 |
| WBL of a bit | its own RBLA | 0.272 |
| WBLB of a bit | its own RBLB | 0.195 |

A write that raises WBL lowers WBLB, so the odd bits' RBLA is always opposed by one write bitline and helped by another. On the ready edge the data 0xF000 after 0x0000 raises WBL on every measured bit, which opposes all eight read bitlines of bits 12 to 15 through at least one coupling, more than any other data does.

## Why the write bitlines come late

The data and WE registers (`wflop`) drive their outputs through a long inverter, so that a new write's address and data move only after the previous write wordline has fallen. That delay carries the write hold row (at least 0.1 ns, 0.254 ns at ff_hot, -40 C). The write driver pulls one bitline down from the registered data, and the cross-coupled pull-ups raise the other only after it. Since the read clock opens with segment 1's state, the ready edge's read bitlines cross mid-supply 1.10 to 1.18 ns after CLK at ss_cold, -40 C, while the earliest rising write bitline reaches its 10% point at 1.80 ns. Making a write bitline lead would need the write path faster than the read, which the write hold forbids, or a slower read, which would only make the access figure worse.

## Attempts

Each attempt is a `signoff sim` of the read bench at ss_cold, both temperature ends, on commit 2ac2712 with the read bench's new cases uncommitted. The lead is the read bitline's falling mid-supply crossing less the opposing write bitline's 10% point, so a late flip has a negative lead. late_flips counts every opposing case of the run, on every edge.

### All 32 stacks with every WBL rising

Row 15 holds 0xFFFF, both ports read it on the ready edge, and the data goes from 0x0000 to 0xF000 there with WE set, so WBL rises on every measured bit. This is the arrangement that the read bench keeps. Eight opposing cases on the ready edge, least lead -1.224 ns at -40 C and -1.025 ns at 100 C, late_flips 22 at both ends. WBL reaches its 10% point 2.32 ns after CLK.

### Data preset with WE low

The data registers are preset to 0xF000 with WE registered low, so that only the enable launches the flip on the ready edge. Eight opposing cases, least lead -1.785 ns at -40 C and -1.404 ns at 100 C, late_flips 22. The enable path through its own register and buffer is slower than the data path, and the rising bitlines reach their 10% point 2.84 to 2.94 ns after CLK.

### Every WBLB rising

The inverse data, so that WBLB, the earlier of the two rising lines, rises on every bit. Six opposing cases on the ready edge, least lead -0.689 ns at -40 C and -0.760 ns at 100 C, late_flips 20, the best figure of the three. WBLB reaches its 10% point 1.80 to 1.84 ns after CLK.

On running edges the write bitlines move only after sensing as well, so the coupling of a write bitline bears on the bitlines that must stay high through the high phase. That is the keeper case, which the column bench runs with the write drivers flipping against it (`column_keeper_margin`).

In the clean-clone CI of commit a4e00e5 the kept arrangement gives 22 late cases in every run of the read bench, with least leads from -0.515 ns (ff_hot, -40 C) to -1.346 ns (sf_hot, -40 C).
