# DQS delay line: code-0 path with the floorplan's tap loads

The code-0 strobe path (receiver, line at code 0 and tree, rising edges from the receive pad) grew with the new wire estimates on the tap, mid and fine nodes. On that path the tap and mid nodes of cell 0 carry 1.4 and 2.9 fF more than before, and those of the fine stage 2.4 and 3.9 fF more with its unit row. The table gives the path on the schematic, from the blocks bench (`signoff sim signoff/newel.toml blocks`, full tables, commit 9eafedd) at tt, ss and ff, and from `make parameters` (reduced description) at tt with the supply moved.

| Condition | Receiver, ps | Line at code 0, ps | Tree, ps | Path, ps | Path in the CI run of 3ed5f1f, ps |
|---|---|---|---|---|---|
| tt | 134.0 | 675.3 | 279.9 | 1089.1 | 1065 |
| ss | 172.8 | 880.3 | 355.4 | 1408.5 | 1378 |
| ff | 108.1 | 527.1 | 223.7 | 858.9 | 839 |
| tt, 1.71 V | 144.7 | 737.0 | 303.6 | 1185.4 | |
| tt, 1.89 V | 124.9 | 625.2 | 260.8 | 1011.0 | |

The path must stay at or below about 1110 ps, where the DQ eye's run starts after the strobe's pad crossing. At ss and at tt at 1.71 V it lies past that start, so both trainings centre on the next run (Td of 1782 ps at ss and 1780 ps at tt at 1.71 V, model). At tt, ff and tt at 1.89 V the trainings keep the earlier run (Td 1284 to 1296 ps). The growth is the estimated wiring, not a change of the path's devices. The sizes on the path were not changed here.
