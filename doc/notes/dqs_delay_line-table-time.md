# Delay line table: CPU time over its share

The full table loads each of the 128 codes through `load` and times one rising and one falling output edge with it, in four decks of 32 codes. A code needs 2.5 ns of strobe: the synchronizer takes `load` on its second sampling edge, and the pins must hold until then. The decks simulate about 360 ns of a 740-transistor line with a 10 ps step, and measured 479 CPU-seconds at tt, 658 at ss and 605 at ff, against a target of about 300. The reduced description (three decks of 8 codes) measured 123, 180 and 220 CPU-seconds.

On the previous line a 20 ps step took half the time but moved every delay by about 7 ps at tt, and a shorter slot would let the next code reach the pins before the register has taken the current one. The table therefore stays over its share, and the blocks bench needs about 29 CPU-minutes for the three tables alone.

## Settled edges in shorter slots

The settled-edge tables (doc/notes/dqs_delay_line-table-settled-edge.md) first waited for each code's timed fall before the next load rose, 8.2 ns a code. Loads now follow each other by 6.5 ns. Each load meets the strobe half a period from where the one before it did, so the register takes the next code at least a period after this code's timed fall, while the next load passes the synchronizer during the timed edges. Each code is read back at its timed fall from `sel0` to `sel15` and `fine0` to `fine2`, which are what the line uses, and the read-back fails unless exactly one select is high. The decks still fail when the register takes the next code before this code's timed fall, which came 0.98 ns after it at the least in the CI run of 3ed5f1f. The full table runs in two decks of 64 codes, which spend half as much on power-up and the first load as four decks of 32.

Two shorter slots failed:

| Slot | Run | Result |
|---|---|---|
| 6 ns, whole periods | codes 0 to 31 at ss, scratch deck | a load met the synchronizer's clock edge, and the register took the next code 0.08 ns after the timed fall of code 16 |
| 4.5 ns | full table at ff, `signoff sim ... blocks` on 53d61ac | the next code reached the pipeline register about when the timed fall came, and code 52's two timed rises differed by 1.10 ps against the 1 ps allowed |

In the 4.5 ns scratch decks (codes 0 to 31 at tt, ss and ff, the 16 taps at ss) no delay moved by more than 0.36 ps against the CI tables of 39f327a, but the two timed edges of a code differed by up to 0.6 ps, against 0.05 ps in 8.2 ns slots. The full table at tt in 6.5 ns slots (`signoff sim ... blocks` on e6a652e, schematic) settled at every code and took 1468 CPU-seconds in four decks of 32, against 1217 measured in 7.7 ns slots on a quieter machine. Its largest step, smallest step and fine-window margin were 12.13, 9.91 and 10.2 ps against 12.2, 10.1 and 10.4 ps in the CI run of 39f327a.
