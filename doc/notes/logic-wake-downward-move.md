# Wake-up sample after a downward move

A one-tap downward move of the running strobe shortens the phase in flight by a tap (about 387 ps at ss), and a downward jump of the fine code by up to the fine range. The line puts a new code on the strobe 3.5 to 5 ns after its load, so the shortened phase can fall into the first word that a bisection sample counts. The model never shortens a phase, so the byte bench could not show it.

The byte bench now has a case for it. While a wake-up runs, every bit that the slicers take from 3.5 to 6 ns after a downward load is random, and the wake-up must end with exactly the code, edges and clocks of the same run without the upset, at 16 `word_clk` phases, followed by PRBS7 without error. Before the change the case failed on every committed set. On the tt set 5 of the 16 phases moved the wake-up's code or an edge (for example code 21 against 20 at phase 0), and on the other sets 3 to 5 phases did (`build/logic/obj/newel_byte_bench --cases` on each set, model).

The sequencer now registers whether each move goes down (`moved_down`, compared in the clock that compares the code with its target), and after a downward move the measurement starts one position earlier in its dwell, so it discards one more clock before it counts. The count is the same two clocks as before. With this the case passes on all nine committed sets, with 125 to 208 upset moves a set and no phase moved.

The wake-up takes one clock more for each downward bisection sample. Together with the framing check that now starts a clock later (`doc/notes/logic-framing-word-delay.md`), the wake-up took 185 clocks on the tt and ss sets and 229 on the ff set (180, 180 and 224 before). The longest wake-up of the R1 case on the ff set grew from 254 to 257 clocks, at strobe phase 3, where the run lies at codes 55 to 95 and two of the four bisection samples follow downward moves. That phase now misses the 256-clock bound by one clock and stands as a listed miss on the ff set. The other eight sets keep R1 within 256 (at most 234 on the tt set). Saving the clock would need the bisection to compare its next target with the code before it enters the move, which is a new path, so it was not done here. The logic was not run through the flow after this change.
